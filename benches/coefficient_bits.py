import sys

from sail_sizer import coefficients

coefficients.write_fixture(sys.argv[1] if len(sys.argv) > 1 else coefficients.CASES)
