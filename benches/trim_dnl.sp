trim_dnl burnish_trim 128-code sweep at 1 uA
*------------------------------------------------------------------------------
* trim_dnl.sp  Trim array sweep of every code
*------------------------------------------------------------------------------

* supply and test current
Vdd     vdd   0     {vdd}
Itest   0     rtop  1u

* bit drivers, kit buffers as the FSM outputs
Va0     a0    0     0
Va1     a1    0     0
Va2     a2    0     0
Va3     a3    0     0
Va4     a4    0     0
Va5     a5    0     0
Va6     a6    0     0
Xbuf0   t0    a0    vdd  0  sg13g2_buf_2
Xbuf1   t1    a1    vdd  0  sg13g2_buf_2
Xbuf2   t2    a2    vdd  0  sg13g2_buf_2
Xbuf3   t3    a3    vdd  0  sg13g2_buf_2
Xbuf4   t4    a4    vdd  0  sg13g2_buf_2
Xbuf5   t5    a5    vdd  0  sg13g2_buf_2
Xbuf6   t6    a6    vdd  0  sg13g2_buf_2

* array under test
Xdut    vdd   0     rtop  t0 t1 t2 t3 t4 t5 t6  burnish_trim

.control
set num_threads=1
shell rm -f trim_sweep.txt
op
setplot const
let high = op1.v(vdd)

* Every code is its own operating point. Counters live in the const plot,
* because each op opens a new plot. The run keeps one mismatch draw, so the
* sweep sees one array.
let code = 0
while code < 128
  let level = high * (floor(code / 1) - 2 * floor(code / 2))
  alter va0 dc = $&level
  let level = high * (floor(code / 2) - 2 * floor(code / 4))
  alter va1 dc = $&level
  let level = high * (floor(code / 4) - 2 * floor(code / 8))
  alter va2 dc = $&level
  let level = high * (floor(code / 8) - 2 * floor(code / 16))
  alter va3 dc = $&level
  let level = high * (floor(code / 16) - 2 * floor(code / 32))
  alter va4 dc = $&level
  let level = high * (floor(code / 32) - 2 * floor(code / 64))
  alter va5 dc = $&level
  let level = high * (floor(code / 64) - 2 * floor(code / 128))
  alter va6 dc = $&level
  op
  let vtop = v(rtop)
  echo $&code $&vtop >> trim_sweep.txt
  destroy all
  setplot const
  let code = code + 1
end
.endc

.end
