import sys

from sail_sizer import settle

settle.write_fixture(sys.argv[1] if len(sys.argv) > 1 else settle.CASES)
