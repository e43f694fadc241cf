import sys

from crenel.cli import main

sys.exit(main())
