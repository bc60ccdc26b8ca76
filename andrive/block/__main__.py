import sys

from andrive.block.flow import main

sys.exit(main())
