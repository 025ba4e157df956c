import sys

from sail_sizer import law

sys.exit(law.characterise_main(sys.argv[1:]))
