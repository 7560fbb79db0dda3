import sys

from merbit.cli import main

sys.exit(main())
