import sys

from parload.cli import main

sys.exit(main())
