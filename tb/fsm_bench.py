#!/usr/bin/env python3
#------------------------------------------------------------------------------
# fsm_bench.py  Self-checking testbench of the calibration FSM
#------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from icarus_run import main

if __name__ == "__main__":
    sys.exit(main(Path(__file__).resolve().parent / "burnish_cal_tb.sv", "burnish_cal_tb", "failures"))
