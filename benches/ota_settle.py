import sys

from sail_sizer import settle

sys.exit(settle.main(sys.argv[1:]))
