*------------------------------------------------------------------------------
* burnish.spice  Top level of the self-calibrating bias generator
*------------------------------------------------------------------------------
.subckt burnish vdd vss clk rst_n track vref pin out0 out1 out2 out3 out4 out5 out6 out7
+ done err

*------------------------------------------------------------------------------
* Analog blocks
*------------------------------------------------------------------------------
xcore   vdd vss vbn vbp vcn rtop                              burnish_core
xstart  vdd vss vbn vbp ok                                    burnish_startup
xtrim   vdd vss rtop t0 t1 t2 t3 t4 t5 t6                     burnish_trim
xdist   vdd vss vbn vcn en hold up down band0 band1 band2 band3
+       pin vpg vcp vpt mret
+       out0 out1 out2 out3 out4 out5 out6 out7               burnish_dist
xcomp   vdd vss vpt pin vref strobe en cmp                    burnish_comp

* master current probe, read by the benches as i(v.xdut.vmaster)
vmaster mret vss 0

*------------------------------------------------------------------------------
* Calibration logic
*------------------------------------------------------------------------------
* The FSM is a d_cosim of its Verilator model, built by make before any bench.
acal_in   [track cmp ok rst_n clk]  [track_d cmp_d ok_d rst_d clk_d]  cal_adc
acal      [track_d cmp_d ok_d rst_d clk_d]
+         [band3_d band2_d band1_d band0_d down_d up_d err_d hold_d done_d strobe_d en_d
+          t6_d t5_d t4_d t3_d t2_d t1_d t0_d]  cal_cosim
acal_out  [band3_d band2_d band1_d band0_d down_d up_d err_d hold_d done_d strobe_d en_d
+          t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+         [band3_a band2_a band1_a band0_a down_a up_a err_a hold_a done_a strobe_a en_a
+          t6_a t5_a t4_a t3_a t2_a t1_a t0_a]  cal_dac

.model cal_adc   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10)
.model cal_dac   dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+                           t_rise=2e-10 t_fall=2e-10)
.model cal_cosim d_cosim(simulation="$ROOT/build/cosim/burnish_cal.so")

* output drivers
xbuf_t0      t0      t0_a      vdd vss  sg13g2_buf_2
xbuf_t1      t1      t1_a      vdd vss  sg13g2_buf_2
xbuf_t2      t2      t2_a      vdd vss  sg13g2_buf_2
xbuf_t3      t3      t3_a      vdd vss  sg13g2_buf_2
xbuf_t4      t4      t4_a      vdd vss  sg13g2_buf_2
xbuf_t5      t5      t5_a      vdd vss  sg13g2_buf_2
xbuf_t6      t6      t6_a      vdd vss  sg13g2_buf_2
xbuf_en      en      en_a      vdd vss  sg13g2_buf_2
xbuf_hold    hold    hold_a    vdd vss  sg13g2_buf_2
xbuf_strobe  strobe  strobe_a  vdd vss  sg13g2_buf_2
xbuf_done    done    done_a    vdd vss  sg13g2_buf_2
xbuf_err     err     err_a     vdd vss  sg13g2_buf_2
xbuf_up      up      up_a      vdd vss  sg13g2_buf_2
xbuf_down    down    down_a    vdd vss  sg13g2_buf_2
xbuf_band0   band0   band0_a   vdd vss  sg13g2_buf_2
xbuf_band1   band1   band1_a   vdd vss  sg13g2_buf_2
xbuf_band2   band2   band2_a   vdd vss  sg13g2_buf_2
xbuf_band3   band3   band3_a   vdd vss  sg13g2_buf_2

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
* Nets that stay among the drawn core, start-up and trim array (vbp, rtop)
* carry their extracted capacitance and no estimate.

* bias nets to the distribution
xw_vbn     vbn     vss  cparasitic c=40f
xw_vcn     vcn     vss  cparasitic c=40f
xw_vpg     vpg     vss  cparasitic c=60f
xw_vcp     vcp     vss  cparasitic c=60f
xw_vpt     vpt     vss  cparasitic c=60f
xw_ok      ok      vss  cparasitic c=20f

* comparator and pin
xw_pin     pin     vss  cparasitic c=50f
xw_vref    vref    vss  cparasitic c=30f
xw_cmp     cmp     vss  cparasitic c=20f
xw_clk     clk     vss  cparasitic c=30f
xw_rst     rst_n   vss  cparasitic c=30f
xw_track   track   vss  cparasitic c=30f

* logic to analog
xw_t0      t0      vss  cparasitic c=20f
xw_t1      t1      vss  cparasitic c=20f
xw_t2      t2      vss  cparasitic c=20f
xw_t3      t3      vss  cparasitic c=20f
xw_t4      t4      vss  cparasitic c=20f
xw_t5      t5      vss  cparasitic c=20f
xw_t6      t6      vss  cparasitic c=20f
xw_en      en      vss  cparasitic c=30f
xw_hold    hold    vss  cparasitic c=30f
xw_strobe  strobe  vss  cparasitic c=20f
xw_done    done    vss  cparasitic c=20f
xw_err     err     vss  cparasitic c=20f
xw_up      up      vss  cparasitic c=20f
xw_down    down    vss  cparasitic c=20f
xw_band0   band0   vss  cparasitic c=20f
xw_band1   band1   vss  cparasitic c=20f
xw_band2   band2   vss  cparasitic c=20f
xw_band3   band3   vss  cparasitic c=20f

* branch routes to the channels
xw_out0    out0    vss  cparasitic c=0.5p
xw_out1    out1    vss  cparasitic c=0.5p
xw_out2    out2    vss  cparasitic c=0.5p
xw_out3    out3    vss  cparasitic c=0.5p
xw_out4    out4    vss  cparasitic c=0.5p
xw_out5    out5    vss  cparasitic c=0.5p
xw_out6    out6    vss  cparasitic c=0.5p
xw_out7    out7    vss  cparasitic c=0.5p

.ends burnish
