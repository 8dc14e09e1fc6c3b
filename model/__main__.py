import sys

from model.run import main

sys.exit(main())
