* OTA CORE

.subckt int1_ota gp gn outp outn sense ib vdd vss

* bias mirror, 5 um fingers at 1 uA/um
xmbias ib ib vss vss sg13_lv_nmos w=10u l=2u ng=2
xmtail tail cmgate vss vss sg13_lv_nmos w=30u l=2u ng=6     $ 32 uA set by the CMFB, 0.23 V left at ss_cold
xmloadfeed loadbias ib vss vss sg13_lv_nmos w=5u l=2u
xmloadbias loadbias loadbias vdd vdd sg13_lv_pmos w=17u l=8u $ 5.6 uA at this Vds, mirrored 48/17

* input pair
xmin1 drain1 gp tail vss sg13_lv_nmos w=80u l=4u ng=8        $ 320 um2 against flicker, weak inversion
xmin2 drain2 gn tail vss sg13_lv_nmos w=80u l=4u ng=8

* first-stage loads
xmload1 drain1 loadbias vdd vdd sg13_lv_pmos w=48u l=8u ng=4 $ 16 uA at gm/ID near 7, low gm against the pair
xmload2 drain2 loadbias vdd vdd sg13_lv_pmos w=48u l=8u ng=4

* output stage
xmout1 outp drain1 vdd vdd sg13_lv_pmos w=12u l=1u ng=2      $ 33 uA near 0.6 V VSG
xmout2 outn drain2 vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xmsink1 outp ib vss vss sg13_lv_nmos w=30u l=2u ng=6         $ 33 uA with its higher Vds
xmsink2 outn ib vss vss sg13_lv_nmos w=30u l=2u ng=6

* Miller compensation, zero moved into the left half plane
xrc1 drain1 comp1 vss rppd w=1u l=22.5u b=0                  $ 6 kohm, about 1.5/gm of the output device
xrc2 drain2 comp2 vss rppd w=1u l=22.5u b=0
xcc1 comp1 outp cap_cmim w=57.7u l=57.7u                     $ 5 pF
xcc2 comp2 outn cap_cmim w=57.7u l=57.7u

* CMFB amplifier, acting on the tail
xmcmtail cmtail ib vss vss sg13_lv_nmos w=5u l=2u            $ 5 uA
xmcm1 cmdump sense cmtail vss sg13_lv_nmos w=3u l=1u
xmcm2 cmdiode ref cmtail vss sg13_lv_nmos w=3u l=1u
xmcmload1 cmdump cmdump vdd vdd sg13_lv_pmos w=3u l=1u
xmcmload2 cmdiode cmdiode vdd vdd sg13_lv_pmos w=3u l=1u
xmcmmirror cmgate cmdiode vdd vdd sg13_lv_pmos w=3u l=1u
xmcmgate cmgate cmgate vss vss sg13_lv_nmos w=2.5u l=2u       $ 1/12 of the tail

* mid-supply reference, opened by the bias current
xrref1 vdd ref vss rppd w=0.5u l=122.3u b=3                  $ 250 kohm
xrref2 ref refbottom vss rppd w=0.5u l=122.3u b=3
xmrefswitch refbottom ib vss vss sg13_lv_nmos w=10u l=0.5u    $ a few mV in triode at 2.4 uA

* Off-state pull-up. With no bias current the first-stage drains would drift low
* and turn the output devices on, so they are pulled to vdd instead.
xmoffload offsense vss vdd vdd sg13_lv_pmos w=0.3u l=20u    $ about 0.3 uA when biased
xmoffsense offsense ib vss vss sg13_lv_nmos w=2u l=0.5u
xmoffinvp offgate offsense vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmoffinvn offgate offsense vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoff1 drain1 offgate vdd vdd sg13_lv_pmos w=1u l=0.13u
xmoff2 drain2 offgate vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends int1_ota

* INTEGRATOR NETWORK

.subckt int1_net inp inn legp legn outp outn gp gn sense hold vdd vss

* Rin = 2 units, Rf = 4 units of 20 kohm
xrin1a inp in1 vss rppd w=1u l=18.45u b=3
xrin1b in1 gn vss rppd w=1u l=18.45u b=3
xrin2a inn in2 vss rppd w=1u l=18.45u b=3
xrin2b in2 gp vss rppd w=1u l=18.45u b=3
xrf1a legn fb1a vss rppd w=1u l=18.45u b=3
xrf1b fb1a fb1b vss rppd w=1u l=18.45u b=3
xrf1c fb1b fb1c vss rppd w=1u l=18.45u b=3
xrf1d fb1c gn vss rppd w=1u l=18.45u b=3
xrf2a legp fb2a vss rppd w=1u l=18.45u b=3
xrf2b fb2a fb2b vss rppd w=1u l=18.45u b=3
xrf2c fb2b fb2c vss rppd w=1u l=18.45u b=3
xrf2d fb2c gp vss rppd w=1u l=18.45u b=3

* C1 = 2 x 15 pF per side
* Above the zero, fu goes as Rz/(R2 C1). C1 was raised with Rz of int2 to keep fu near 105 kHz.
xc1a gn outp cap_cmim w=100u l=100u
xc1b gn outp cap_cmim w=100u l=100u
xc2a gp outn cap_cmim w=100u l=100u
xc2b gp outn cap_cmim w=100u l=100u

* Reset switches. They short the two outputs and the two summing nodes, so C1 keeps no
* differential charge while the common mode of each side stays where its own loop puts it.
* Shorting each C1 alone would tie the output common mode to the summing nodes, which
* the low legs pull to a third of the supply, and the OTA then settles near ground.
* An input signal in hold flows through the summing-node switch, so both are sized for ss_cold.
xmhold_out outp hold outn vss sg13_lv_nmos w=16u l=0.13u     $ 1.7 kohm at mid-supply, ss_cold (4 um gave 16.5 kohm)
xmhold_in gp hold gn vss sg13_lv_nmos w=16u l=0.13u

* Clamps. Each device is gated by the opposite output, so it turns on with the
* differential swing and leaks only nanoamps inside the normal ripple.
xmclampn1 gn outn outp vss sg13_lv_nmos w=0.5u l=0.13u
xmclampp1 gn outn outp vdd sg13_lv_pmos w=1u l=0.13u
xmclampn2 gp outp outn vss sg13_lv_nmos w=0.5u l=0.13u
xmclampp2 gp outp outn vdd sg13_lv_pmos w=1u l=0.13u

* output common-mode sense
xrsense1 outp sense vss rppd w=0.5u l=196u b=9               $ 1 Mohm
xrsense2 outn sense vss rppd w=0.5u l=196u b=9
xcsense1 outp sense cap_cmim w=11.5u l=11.5u                 $ 0.2 pF
xcsense2 outn sense cap_cmim w=11.5u l=11.5u

.ends int1_net

* INTEGRATOR

* The OTA and its network are kept as separate subcircuits so that the loop
* benches can open the loop at the OTA outputs.
.subckt int1 inp inn legp legn outp outn ib hold vdd vss
xnet inp inn legp legn outp outn gp gn sense hold vdd vss int1_net
xota gp gn outp outn sense ib vdd vss int1_ota
.ends int1
