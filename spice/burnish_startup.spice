*------------------------------------------------------------------------------
* burnish_startup.spice  Current-sensing start-up injector for the core
*------------------------------------------------------------------------------
.subckt burnish_startup vdd vss vbn vbp ok

* current sense
* sense is pulled up by a 1/400 copy of the PMOS side and down by a 1/80 copy
* of M1. While the injector runs, the PMOS side also carries the injected
* current, so sense falls only once the M1 side passes about a quarter of it.
XMsa   sense  vbp    ms   vdd  sg13_lv_pmos w=0.15u l=30u ng=1  $ two in series for 1/400, 3 to 4 nA when running
XMsb   ms     vbp    vdd  vdd  sg13_lv_pmos w=0.15u l=30u ng=1
XMk    sense  vbn    vss  vss  sg13_lv_nmos w=0.5u  l=16u ng=1  $ 1/80 of M1, about four times the PMOS copy
XCs    sense  vdd    cap_cmim w=6u l=6u                          $ holds sense high while the supply ramps

* flag
XMok_p ok     sense  vdd  vdd  sg13_lv_pmos w=0.3u  l=1u  ng=1
XMok_n ok     sense  okn  vss  sg13_lv_nmos w=0.15u l=10u ng=1  $ stacked pair, 2 nA leakage at ff 70 C against 7 nA for one short device
XMok_m okn    sense  vss  vss  sg13_lv_nmos w=0.15u l=10u ng=1

* injector
* A PMOS pulls vbp down, so it is off by the full diode drop once ok is high
* and its leakage into vbp stays far below 1 nA at every corner.
XMi    vss    ok     vbp  vdd  sg13_lv_pmos w=1u    l=1u  ng=1

.ends burnish_startup
