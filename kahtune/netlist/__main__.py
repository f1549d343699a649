import sys

from kahtune.netlist import main

sys.exit(main())
