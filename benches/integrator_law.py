import sys

from sail_sizer import law

sys.exit(law.main(sys.argv[1:]))
