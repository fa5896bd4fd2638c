#!/usr/bin/env python3
#------------------------------------------------------------------------------
# fsm_reset.py  Unknown outputs of the calibration FSM after reset
#------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from icarus_run import main

if __name__ == "__main__":
    sys.exit(main(Path(__file__).resolve().parent / "burnish_cal_reset_tb.sv", "burnish_cal_reset_tb",
                  "unknown_outputs"))
