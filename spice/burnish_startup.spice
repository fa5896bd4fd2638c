*------------------------------------------------------------------------------
* burnish_startup.spice  Current-sensing start-up injector for the core
*------------------------------------------------------------------------------
.subckt burnish_startup vdd vss vbn vbp ok

* reference, two paths of long PMOS, the second off once ok is high
* The reference moves 2.9 times over supply, process and temperature, more
* than lies between a quarter of nominal and the lowest trimmed core current
* (0.48 uA at code 127, slow). So ok rises against both paths, at 0.28 to
* 0.73 uA, and the injector fires again only below the first, at 0.11 to
* 0.35 uA.
XMra   ra     vss    vdd  vdd  sg13_lv_pmos w=0.15u l=100u ng=1  $ 29 nA at tt, 19 at slow, 38 at fast
XMrb   sense  vss    ra   vdd  sg13_lv_pmos w=0.15u l=100u ng=1
XMrc   rc     ok     vdd  vdd  sg13_lv_pmos w=0.15u l=70u  ng=1  $ 1.1 to 1.5 times the first path while ok is low
XMrd   sense  vss    rc   vdd  sg13_lv_pmos w=0.15u l=70u  ng=1  $ gate on vss like XMrb, so ok does not couple into sense

* core current sense
XMk    sense  vbn    vss  vss  sg13_lv_nmos w=3u    l=8u  ng=1   $ beats both paths from 0.28 uA (fast MOS, 70 C, 1.08 V) up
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
