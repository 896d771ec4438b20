.subckt bridge_leg high en out gate_h gate_l gate_ch gate_cl vdd vss pvdd pvss

* COMMAND
xmlow_n1 low high low_s vss sg13_lv_nmos w=2u l=0.13u ng=1
xmlow_n2 low_s en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmlow_p1 low high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmlow_p2 low en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* NON-OVERLAP
* Each main switch is released by the other main gate alone, never by the leg voltage.
* A load current that holds the leg at a rail through a body diode cannot stall the edge.
xmonh_n1 onh low vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmonh_n2 onh gate_l vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ skewed to sense a low gate
xmonh_p1 onh_s low vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmonh_p2 onh gate_l onh_s vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmoffl_n1 offl low offl_s vss sg13_lv_nmos w=2u l=0.13u ng=1
xmoffl_n2 offl_s gate_h vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmoffl_p1 offl low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmoffl_p2 offl gate_h vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ skewed to sense a high gate

* HIGH-SIDE DRIVER
* The turn-on current is set by a poly resistor rather than by a small transistor, because the
* resistor moves far less over the corners and the leg edge is the Miller plateau of this gate.
xmha_n ha onh pvss pvss sg13_lv_nmos w=5u l=0.13u ng=1
xmha_p ha onh pvdd pvdd sg13_lv_pmos w=10u l=0.13u ng=1
xmhb_n hb ha pvss pvss sg13_lv_nmos w=30u l=0.13u ng=3
xmhb_p hb ha pvdd pvdd sg13_lv_pmos w=60u l=0.13u ng=6
xmhc_n gate_h_on hb pvss pvss sg13_lv_nmos w=10u l=0.13u ng=1   $ switch, small against the resistor
xrhc gate_h gate_h_on pvss rppd w=1u l=0.5u b=0   $ about 190 ohm, sets the edge
xmhc_p gate_h hb pvdd pvdd sg13_lv_pmos w=360u l=0.13u ng=36   $ strong pull-up, fast turn-off and a firm hold against the leg

* LOW-SIDE DRIVER
xmla_n la offl pvss pvss sg13_lv_nmos w=2u l=0.13u ng=1
xmla_p la offl pvdd pvdd sg13_lv_pmos w=4u l=0.13u ng=1
xmlb_n lb la pvss pvss sg13_lv_nmos w=12u l=0.13u ng=1
xmlb_p lb la pvdd pvdd sg13_lv_pmos w=24u l=0.13u ng=2
xmlc_n gate_l lb pvss pvss sg13_lv_nmos w=70u l=0.13u ng=7   $ strong pull-down, fast turn-off and a firm hold against the leg
xmlc_p gate_l_on lb pvdd pvdd sg13_lv_pmos w=20u l=0.13u ng=2   $ switch, small against the resistor
xrlc gate_l gate_l_on pvss rppd w=1u l=1.5u b=0   $ about 450 ohm, sets the edge

* CATCH PMOS DRIVER
* The catch PMOS holds the leg high from the main PMOS turn-off until the main NMOS turn-on
* starts (la high). It may turn on only while the catch NMOS gate is low. Its gate then rises
* through a resistor, so with the load current pulling the leg low the catch gate sits on its
* Miller plateau and sets the edge, and with the load current pushing the leg high it lets the
* leg go only as the main NMOS takes the current over.
xmcpx_p1 cpx_s gate_cl pvdd pvdd sg13_lv_pmos w=1u l=0.13u ng=1
xmcpx_p2 cpx la cpx_s pvdd sg13_lv_pmos w=1u l=0.13u ng=1
xmcpx_n1 cpx gate_cl pvss pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcpx_n2 cpx la pvss pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcp_p gate_ch_off cpx pvdd pvdd sg13_lv_pmos w=4u l=0.13u ng=1
xrcp gate_ch gate_ch_off pvss rppd w=1u l=6.7u b=0   $ about 1.8 kohm, sets the release with the catch's gate
xmcp_n gate_ch cpx pvss pvss sg13_lv_nmos w=2u l=0.13u ng=1

* CATCH NMOS DRIVER
* The mirror of the catch PMOS driver: it holds the leg low until the main PMOS turn-on starts
* (ha low) and may turn on only while the catch PMOS gate is high.
xmcny_n1 cny gate_ch cny_s pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcny_n2 cny_s ha pvss pvss sg13_lv_nmos w=1u l=0.13u ng=1
xmcny_p1 cny gate_ch pvdd pvdd sg13_lv_pmos w=1u l=0.13u ng=1
xmcny_p2 cny ha pvdd pvdd sg13_lv_pmos w=1u l=0.13u ng=1
xmcn_p gate_cl cny pvdd pvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcn_n gate_cl_off cny pvss pvss sg13_lv_nmos w=2u l=0.13u ng=1
xrcn gate_cl gate_cl_off pvss rppd w=1u l=7.3u b=0   $ about 1.9 kohm, sets the release with the catch's gate

* SWITCHES
xmsw_h out gate_h pvdd pvdd sg13_lv_pmos w=100u l=0.13u ng=10 m=32   $ 3.8 mm with the catch, 0.8 ohm at ss_hot
xmsw_l out gate_l pvss pvss sg13_lv_nmos w=100u l=0.13u ng=10 m=9   $ 1.2 mm with the catch
xmsw_ch out gate_ch pvdd pvdd sg13_lv_pmos w=100u l=0.13u ng=10 m=6   $ catch, 72 mA saturated at ss_cold, above the receiver's 60 mA in overload
xmsw_cl out gate_cl pvss pvss sg13_lv_nmos w=100u l=0.13u ng=10 m=3   $ catch, 84 mA saturated at ss_cold

.ends bridge_leg

.subckt bridge in en outp outn vdd vss pvdd pvss

* INPUT STAGE
xmin_n inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ fixed 1/2 um load for the comparator
xmin_p inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmina_n ina inb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmina_p ina inb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* LEGS
* The gates are ports of the leg, so benches reach them at this level as gate_hp, gate_lp,
* gate_chp and gate_clp on leg P and the same names ending in n on leg N.
xlegp ina en outp gate_hp gate_lp gate_chp gate_clp vdd vss pvdd pvss bridge_leg
xlegn inb en outn gate_hn gate_ln gate_chn gate_cln vdd vss pvdd pvss bridge_leg

* PVDD DECOUPLING
* PMOS capacitors are used because NMOS gate would leak about 130 uA a nanofarad at ff_cold.
* With two pads on each rail the supply loop is about 1 nH. A 100 mA reversal at ff_cold bounced
* the rails by 0.110 V with 1.5 nF behind 0.5 ohm, 0.089 V with 3 nF, 0.099 V with 0.25 ohm and
* 0.066 V with both (bridge bench at 82 % duty). Twenty sections of 150 pF behind 5 ohm each are
* lumped into one instance of each device for simulation speed.
xrdc decap pvss pvss rppd w=40u l=0.5u b=0 m=20                      $ 0.25 ohm
xmdc pvdd decap pvdd pvdd sg13_lv_pmos w=10u l=10u ng=1 m=2460         $ 3 nF, 0.25 mm2 of gate

.ends bridge
