*------------------------------------------------------------------------------
* burnish_startup.spice  Current-sensing start-up injector for the core
*------------------------------------------------------------------------------
.subckt burnish_startup vdd vss vbn vbp ok

* fixed reference, two long PMOS fully on
XMra   ra     vss    vdd  vdd  sg13_lv_pmos w=0.15u l=100u ng=1  $ 29 nA at tt, 19 at slow, 38 at fast
XMrb   sense  vss    ra   vdd  sg13_lv_pmos w=0.15u l=100u ng=1

* core current sense
XMk    sense  vbn    vss  vss  sg13_lv_nmos w=1.4u  l=8u  ng=1   $ 1/14 of M1, beats the reference above 0.4 uA at tt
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
