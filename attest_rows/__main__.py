import sys

from attest_rows.cli import main

sys.exit(main())
