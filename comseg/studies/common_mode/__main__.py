"""Common-mode study"""

import sys

from comseg.studies.common_mode.command_line import main

sys.exit(main())
