# Design failures

Each note gives what failed, its cause and the fix.

## 1 Calibration logic

### 1.1 d_cosim vector order
The first co-simulation of the FSM held the trim code at 0 and never raised
done. d_cosim lists a vector MSB first, so `[clk rst_n ok cmp]` fed the clock
into cmp and held rst_n high. The instance now lists `[cmp ok rst_n clk]` and
`[done strobe en t6 .. t0]`, which matches the wrapper's vectors.

### 1.2 vlnggen library name
vlnggen names its shared library after the first source ending in `.v`. With
SystemVerilog sources only it wrote a library called `.so`. The Makefile
renames it to `build/cosim/burnish_cal.so`.
