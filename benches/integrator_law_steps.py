import sys

from sail_sizer import law

law.write_fixture(sys.argv[1] if len(sys.argv) > 1 else law.CASES)
