import sys

from sail_sizer import coefficients

sys.exit(coefficients.main(sys.argv[1:]))
