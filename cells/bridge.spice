.subckt bridge in en outp outn vdd vss pvdd pvss

* INPUT STAGE
xmin_n inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ fixed 1/2 um load for the comparator
xmin_p inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmina_n ina inb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmina_p ina inb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* LEG P COMMAND
xmlowp_n1 lowp ina lowp_s vss sg13_lv_nmos w=2u l=0.13u ng=1
xmlowp_n2 lowp_s en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmlowp_p1 lowp ina vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmlowp_p2 lowp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* LEG P NON-OVERLAP
* Each main switch is released by the other main gate alone, never by the leg voltage.
* A load current that holds the leg at a rail through a body diode cannot stall the edge.
xmonhp_n1 onhp lowp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmonhp_n2 onhp gate_lp vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ skewed to sense a low gate
xmonhp_p1 onhp_s lowp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmonhp_p2 onhp gate_lp onhp_s vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmofflp_n1 offlp lowp offlp_s vss sg13_lv_nmos w=2u l=0.13u ng=1
xmofflp_n2 offlp_s gate_hp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmofflp_p1 offlp lowp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmofflp_p2 offlp gate_hp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ skewed to sense a high gate

* LEG P HIGH-SIDE DRIVER
xmhpa_n hpa onhp pvss pvss sg13_lv_nmos w=5u l=0.13u ng=1
xmhpa_p hpa onhp pvdd pvdd sg13_lv_pmos w=10u l=0.13u ng=1
xmhpb_n hpb hpa pvss pvss sg13_lv_nmos w=30u l=0.13u ng=3
xmhpb_p hpb hpa pvdd pvdd sg13_lv_pmos w=60u l=0.13u ng=6
xmhpc_n gate_hp hpb pvss pvss sg13_lv_nmos w=120u l=0.13u ng=12
xmhpc_p gate_hp hpb pvdd pvdd sg13_lv_pmos w=360u l=0.13u ng=36   $ strong pull-up, fast turn-off

* LEG P LOW-SIDE DRIVER
xmlpa_n lpa offlp pvss pvss sg13_lv_nmos w=2u l=0.13u ng=1
xmlpa_p lpa offlp pvdd pvdd sg13_lv_pmos w=4u l=0.13u ng=1
xmlpb_n lpb lpa pvss pvss sg13_lv_nmos w=12u l=0.13u ng=1
xmlpb_p lpb lpa pvdd pvdd sg13_lv_pmos w=24u l=0.13u ng=2
xmlpc_n gate_lp lpb pvss pvss sg13_lv_nmos w=70u l=0.13u ng=7   $ strong pull-down, fast turn-off
xmlpc_p gate_lp lpb pvdd pvdd sg13_lv_pmos w=100u l=0.13u ng=10

* LEG P CATCH DRIVER
* The catch sections follow the command after four small delay stages, so they switch as
* the outgoing main gate passes its threshold. They hold the leg near the rail through the
* dead time and keep the body diodes out of conduction.
xmcpa_n cpa lowp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmcpa_p cpa lowp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcpd1_n cpd1 cpa pvss pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcpd1_p cpd1 cpa pvdd pvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcpd2_n cpd2 cpd1 pvss pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcpd2_p cpd2 cpd1 pvdd pvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcpd3_n cpd3 cpd2 pvss pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcpd3_p cpd3 cpd2 pvdd pvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcpd4_n cpd4 cpd3 pvss pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcpd4_p cpd4 cpd3 pvdd pvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcpb_n cpb cpd4 pvss pvss sg13_lv_nmos w=4u l=0.13u ng=1
xmcpb_p cpb cpd4 pvdd pvdd sg13_lv_pmos w=8u l=0.13u ng=1
xmcpc_n cpc cpb pvss pvss sg13_lv_nmos w=15u l=0.13u ng=2
xmcpc_p cpc cpb pvdd pvdd sg13_lv_pmos w=30u l=0.13u ng=3
xmcpe_n gate_cp cpc pvss pvss sg13_lv_nmos w=50u l=0.13u ng=5
xmcpe_p gate_cp cpc pvdd pvdd sg13_lv_pmos w=100u l=0.13u ng=10

* LEG P SWITCHES
xmswp_h outp gate_hp pvdd pvdd sg13_lv_pmos w=100u l=0.13u ng=10 m=34   $ 3.8 mm with the catch, 0.8 ohm at ss_hot
xmswp_l outp gate_lp pvss pvss sg13_lv_nmos w=100u l=0.13u ng=10 m=10   $ 1.2 mm with the catch
xmswp_ch outp gate_cp pvdd pvdd sg13_lv_pmos w=100u l=0.13u ng=10 m=4   $ catch, 48 mA saturated at ss_cold
xmswp_cl outp gate_cp pvss pvss sg13_lv_nmos w=100u l=0.13u ng=10 m=2

* LEG N COMMAND
xmlown_n1 lown inb lown_s vss sg13_lv_nmos w=2u l=0.13u ng=1
xmlown_n2 lown_s en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmlown_p1 lown inb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmlown_p2 lown en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* LEG N NON-OVERLAP
xmonhn_n1 onhn lown vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmonhn_n2 onhn gate_ln vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ skewed to sense a low gate
xmonhn_p1 onhn_s lown vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmonhn_p2 onhn gate_ln onhn_s vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmoffln_n1 offln lown offln_s vss sg13_lv_nmos w=2u l=0.13u ng=1
xmoffln_n2 offln_s gate_hn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmoffln_p1 offln lown vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmoffln_p2 offln gate_hn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ skewed to sense a high gate

* LEG N HIGH-SIDE DRIVER
xmhna_n hna onhn pvss pvss sg13_lv_nmos w=5u l=0.13u ng=1
xmhna_p hna onhn pvdd pvdd sg13_lv_pmos w=10u l=0.13u ng=1
xmhnb_n hnb hna pvss pvss sg13_lv_nmos w=30u l=0.13u ng=3
xmhnb_p hnb hna pvdd pvdd sg13_lv_pmos w=60u l=0.13u ng=6
xmhnc_n gate_hn hnb pvss pvss sg13_lv_nmos w=120u l=0.13u ng=12
xmhnc_p gate_hn hnb pvdd pvdd sg13_lv_pmos w=360u l=0.13u ng=36

* LEG N LOW-SIDE DRIVER
xmlna_n lna offln pvss pvss sg13_lv_nmos w=2u l=0.13u ng=1
xmlna_p lna offln pvdd pvdd sg13_lv_pmos w=4u l=0.13u ng=1
xmlnb_n lnb lna pvss pvss sg13_lv_nmos w=12u l=0.13u ng=1
xmlnb_p lnb lna pvdd pvdd sg13_lv_pmos w=24u l=0.13u ng=2
xmlnc_n gate_ln lnb pvss pvss sg13_lv_nmos w=70u l=0.13u ng=7
xmlnc_p gate_ln lnb pvdd pvdd sg13_lv_pmos w=100u l=0.13u ng=10

* LEG N CATCH DRIVER
xmcna_n cna lown vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmcna_p cna lown vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcnd1_n cnd1 cna pvss pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcnd1_p cnd1 cna pvdd pvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcnd2_n cnd2 cnd1 pvss pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcnd2_p cnd2 cnd1 pvdd pvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcnd3_n cnd3 cnd2 pvss pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcnd3_p cnd3 cnd2 pvdd pvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcnd4_n cnd4 cnd3 pvss pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcnd4_p cnd4 cnd3 pvdd pvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcnb_n cnb cnd4 pvss pvss sg13_lv_nmos w=4u l=0.13u ng=1
xmcnb_p cnb cnd4 pvdd pvdd sg13_lv_pmos w=8u l=0.13u ng=1
xmcnc_n cnc cnb pvss pvss sg13_lv_nmos w=15u l=0.13u ng=2
xmcnc_p cnc cnb pvdd pvdd sg13_lv_pmos w=30u l=0.13u ng=3
xmcne_n gate_cn cnc pvss pvss sg13_lv_nmos w=50u l=0.13u ng=5
xmcne_p gate_cn cnc pvdd pvdd sg13_lv_pmos w=100u l=0.13u ng=10

* LEG N SWITCHES
xmswn_h outn gate_hn pvdd pvdd sg13_lv_pmos w=100u l=0.13u ng=10 m=34
xmswn_l outn gate_ln pvss pvss sg13_lv_nmos w=100u l=0.13u ng=10 m=10
xmswn_ch outn gate_cn pvdd pvdd sg13_lv_pmos w=100u l=0.13u ng=10 m=4
xmswn_cl outn gate_cn pvss pvss sg13_lv_nmos w=100u l=0.13u ng=10 m=2

* PVDD DECOUPLING
* PMOS capacitors are used because 1.5 nF of NMOS gate would leak about 190 uA at ff_cold.
* Ten sections of 150 pF, each behind 5 ohm of rppd, give 1.5 nF in series with 0.5 ohm, which
* damps the 2 nH supply loop and holds the bounce near 0.09 V for a 100 mA reversal.
xrdc1 decap1 pvss pvss rppd w=40u l=0.5u b=0
xmdc1 pvdd decap1 pvdd pvdd sg13_lv_pmos w=10u l=10u ng=1 m=123
xrdc2 decap2 pvss pvss rppd w=40u l=0.5u b=0
xmdc2 pvdd decap2 pvdd pvdd sg13_lv_pmos w=10u l=10u ng=1 m=123
xrdc3 decap3 pvss pvss rppd w=40u l=0.5u b=0
xmdc3 pvdd decap3 pvdd pvdd sg13_lv_pmos w=10u l=10u ng=1 m=123
xrdc4 decap4 pvss pvss rppd w=40u l=0.5u b=0
xmdc4 pvdd decap4 pvdd pvdd sg13_lv_pmos w=10u l=10u ng=1 m=123
xrdc5 decap5 pvss pvss rppd w=40u l=0.5u b=0
xmdc5 pvdd decap5 pvdd pvdd sg13_lv_pmos w=10u l=10u ng=1 m=123
xrdc6 decap6 pvss pvss rppd w=40u l=0.5u b=0
xmdc6 pvdd decap6 pvdd pvdd sg13_lv_pmos w=10u l=10u ng=1 m=123
xrdc7 decap7 pvss pvss rppd w=40u l=0.5u b=0
xmdc7 pvdd decap7 pvdd pvdd sg13_lv_pmos w=10u l=10u ng=1 m=123
xrdc8 decap8 pvss pvss rppd w=40u l=0.5u b=0
xmdc8 pvdd decap8 pvdd pvdd sg13_lv_pmos w=10u l=10u ng=1 m=123
xrdc9 decap9 pvss pvss rppd w=40u l=0.5u b=0
xmdc9 pvdd decap9 pvdd pvdd sg13_lv_pmos w=10u l=10u ng=1 m=123
xrdc10 decap10 pvss pvss rppd w=40u l=0.5u b=0
xmdc10 pvdd decap10 pvdd pvdd sg13_lv_pmos w=10u l=10u ng=1 m=123

.ends bridge
