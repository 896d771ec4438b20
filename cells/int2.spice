* OTA CORE

.subckt int2_ota gp gn outp outn sense ib vdd vss

* bias mirror, 5 um fingers at 1 uA/um
xmbias ib ib vss vss sg13_lv_nmos w=10u l=2u ng=2
xmtail tail cmgate vss vss sg13_lv_nmos w=15u l=2u ng=3     $ 17 uA set by the CMFB
xmloadfeed loadbias ib vss vss sg13_lv_nmos w=2.5u l=2u
xmloadbias loadbias loadbias vdd vdd sg13_lv_pmos w=5u l=2u  $ 2.8 uA, a third of a load

* input pair
xmin1 drain1 gp tail vss sg13_lv_nmos w=16u l=2u ng=2        $ weak inversion, small input capacitance
xmin2 drain2 gn tail vss sg13_lv_nmos w=16u l=2u ng=2

* first-stage loads
xmload1 drain1 loadbias vdd vdd sg13_lv_pmos w=15u l=2u ng=2 $ 8.4 uA
xmload2 drain2 loadbias vdd vdd sg13_lv_pmos w=15u l=2u ng=2

* output stage
xmout1 outp drain1 vdd vdd sg13_lv_pmos w=11u l=1u ng=2      $ 13 uA plus the load current
xmout2 outn drain2 vdd vdd sg13_lv_pmos w=11u l=1u ng=2
xmsink1 outp ib vss vss sg13_lv_nmos w=15u l=2u ng=3         $ 16.5 uA, sets the low swing into 25 kohm
xmsink2 outn ib vss vss sg13_lv_nmos w=15u l=2u ng=3

* Miller compensation, zero moved into the left half plane
xrc1 drain1 comp1 vss rppd w=1u l=37u b=0                    $ 10 kohm
xrc2 drain2 comp2 vss rppd w=1u l=37u b=0
xcc1 comp1 outp cap_cmim w=73u l=73u                         $ 8 pF, 3 MHz with the pair
xcc2 comp2 outn cap_cmim w=73u l=73u

* CMFB amplifier, acting on the tail
xmcmtail cmtail ib vss vss sg13_lv_nmos w=2.5u l=2u          $ 2.8 uA
xmcm1 cmdump sense cmtail vss sg13_lv_nmos w=3u l=1u
xmcm2 cmdiode ref cmtail vss sg13_lv_nmos w=3u l=1u
xmcmload1 cmdump cmdump vdd vdd sg13_lv_pmos w=3u l=1u
xmcmload2 cmdiode cmdiode vdd vdd sg13_lv_pmos w=3u l=1u
xmcmmirror cmgate cmdiode vdd vdd sg13_lv_pmos w=3u l=1u
xmcmgate cmgate cmgate vss vss sg13_lv_nmos w=1.25u l=2u      $ 1/12 of the tail

* mid-supply reference, opened by the bias current
xrref1 vdd ref vss rppd w=0.5u l=122.3u b=3                  $ 250 kohm
xrref2 ref refbottom vss rppd w=0.5u l=122.3u b=3
xmrefswitch refbottom ib vss vss sg13_lv_nmos w=10u l=0.5u

* Off-state pull-up. With no bias current the first-stage drains would drift low
* and turn the output devices on, so they are pulled to vdd instead.
xmoffload offsense vss vdd vdd sg13_lv_pmos w=0.3u l=20u    $ about 0.3 uA when biased
xmoffsense offsense ib vss vss sg13_lv_nmos w=2u l=0.5u
xmoffinvp offgate offsense vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmoffinvn offgate offsense vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoff1 drain1 offgate vdd vdd sg13_lv_pmos w=1u l=0.13u
xmoff2 drain2 offgate vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends int2_ota

* INTEGRATOR NETWORK

.subckt int2_net inp inn outp outn gp gn sense hold vdd vss

* R2 = 2 units of 200 kohm, Rz = 320 kohm
* Above int2's zero the loop's unity-gain frequency goes as Rz/(R2 C1), so Rz of 0.8 R2 with C1
* of 2 x 15 pF puts it near 103 kHz to 106 kHz over the corners (loop model).
xr2p1 inp in1 vss rppd w=0.5u l=97.8u b=3
xr2p2 in1 gn vss rppd w=0.5u l=97.8u b=3
xr2n1 inn in2 vss rppd w=0.5u l=97.8u b=3
xr2n2 in2 gp vss rppd w=0.5u l=97.8u b=3
xrz1 gn zero1 vss rppd w=0.5u l=156.9u b=3
xrz2 gp zero2 vss rppd w=0.5u l=156.9u b=3

* C2 = 2 x 8 pF per side, zero at 31 kHz
xc1a zero1 outp cap_cmim w=73u l=73u
xc1b zero1 outp cap_cmim w=73u l=73u
xc2a zero2 outn cap_cmim w=73u l=73u
xc2b zero2 outn cap_cmim w=73u l=73u

* Reset switches. The outputs are shorted together and the zero nodes together, so C2 keeps
* no differential charge. R2 is shorted as well, so the summing nodes follow int1 at mid-supply
* in hold. Without that they hang on 600 kohm, the outputs falling at bias-up pull them low
* through C2, and the input pair starves with both outputs near ground.
xmhold_out outp hold outn vss sg13_lv_nmos w=16u l=0.13u     $ 1.7 kohm at mid-supply, ss_cold
xmhold_zero zero1 hold zero2 vss sg13_lv_nmos w=16u l=0.13u
xmhold_inp inp hold gn vss sg13_lv_nmos w=16u l=0.13u
xmhold_inn inn hold gp vss sg13_lv_nmos w=16u l=0.13u

* Clamps across C2 alone, gated by the opposite output, so they turn on at the same differential
* output but carry the input current around C2 only. Across the whole Rz and C2 branch they left
* Rz without current and C2 charged to the clamp (383 mV after 20 us of overload, block transient
* at tt), which int1 then had to cancel through Rz; across C2 it keeps 64 mV and Rz still carries
* the current, so the output turns as soon as the input does. The 0.5 um channel has a lower
* threshold than the minimum one, which puts the clamp near 0.35 V at tt instead of 0.44 V, still
* above the 0.2 V that lf needs at full scale at ff.
xmclampn1 zero1 outn outp vss sg13_lv_nmos w=1u l=0.5u
xmclampp1 zero1 outn outp vdd sg13_lv_pmos w=2u l=0.5u
xmclampn2 zero2 outp outn vss sg13_lv_nmos w=1u l=0.5u
xmclampp2 zero2 outp outn vdd sg13_lv_pmos w=2u l=0.5u

* output common-mode sense
xrsense1 outp sense vss rppd w=0.5u l=196u b=9               $ 1 Mohm
xrsense2 outn sense vss rppd w=0.5u l=196u b=9
xcsense1 outp sense cap_cmim w=11.5u l=11.5u                 $ 0.2 pF
xcsense2 outn sense cap_cmim w=11.5u l=11.5u

.ends int2_net

* INTEGRATOR

* The OTA and its network are kept as separate subcircuits so that the loop
* benches can open the loop at the OTA outputs.
.subckt int2 inp inn outp outn ib hold vdd vss
xnet inp inn outp outn gp gn sense hold vdd vss int2_net
xota gp gn outp outn sense ib vdd vss int2_ota
.ends int2
