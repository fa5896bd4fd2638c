*------------------------------------------------------------------------------
* burnish_core.spice  Weak-inversion beta-multiplier core
*------------------------------------------------------------------------------
.subckt burnish_core vdd vss vbn vbp vcn rtop

* PMOS 1:1 mirror, self-cascoded
* Each mirror device carries a wide device on the same gate, which holds its
* drain near vdd - 0.25 V whatever the NMOS side does, so Mp1 and Mp2 see one
* VSD at every supply.
XMp1  yp1  vbp  vdd  vdd  sg13_lv_pmos w=8u  l=4u  ng=1   $ W/L 2, 32 um2
XMp2  yp2  vbp  vdd  vdd  sg13_lv_pmos w=8u  l=4u  ng=1
XMq1  vcn  vbp  yp1  vdd  sg13_lv_pmos w=64u l=1u  ng=8   $ W/L 64, 32 times the mirror device
XMq2  vbp  vbp  yp2  vdd  sg13_lv_pmos w=64u l=1u  ng=8

* drain levelling
* The kit's NMOS loses about 45 % of its weak-inversion current between VDS
* 0.6 V and 0.14 V, so M2's drain is held near vbn by Mc2, biased from the
* Mc1 diode stacked on M1. Mc1 at a quarter of Mc2's W/L lifts M2's drain by
* the drop across rtop, so M1 and every M2 unit see one VDS. Mc3 shields
* Mc2's drain from vbp, which follows the supply.
XMc1  vcn  vcn  vbn  vss  sg13_lv_nmos w=10u l=2u  ng=1   $ W/L 5, vcn also biases the copies in burnish_dist
XMc2  zc   vcn  mid  vss  sg13_lv_nmos w=40u l=2u  ng=4   $ W/L 20
XMc3  vbp  vcn  zc   vss  sg13_lv_nmos w=80u l=0.5u ng=8  $ W/L 160, Mc2's VDS near 0.1 V

* M1, one unit, diode
XM1   vbn  vbn  vss  vss  sg13_lv_nmos w=20u l=8u  ng=2   $ W/L 2.5 keeps VDS above 4 UT at ff 70 C, 160 um2

* M2, eight units, each its own instance for independent mismatch
XM2a  mid  vbn  rtop vss  sg13_lv_nmos w=20u l=8u  ng=2
XM2b  mid  vbn  rtop vss  sg13_lv_nmos w=20u l=8u  ng=2
XM2c  mid  vbn  rtop vss  sg13_lv_nmos w=20u l=8u  ng=2
XM2d  mid  vbn  rtop vss  sg13_lv_nmos w=20u l=8u  ng=2
XM2e  mid  vbn  rtop vss  sg13_lv_nmos w=20u l=8u  ng=2
XM2f  mid  vbn  rtop vss  sg13_lv_nmos w=20u l=8u  ng=2
XM2g  mid  vbn  rtop vss  sg13_lv_nmos w=20u l=8u  ng=2
XM2h  mid  vbn  rtop vss  sg13_lv_nmos w=20u l=8u  ng=2

.ends burnish_core
