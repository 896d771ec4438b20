.subckt bias ibias en ib1 ib2 ib3 ib4 vdd vss

* INPUT DIODE
* Self-cascode stacks hold the mirror to a few percent while the PMOS gate moves
* with supply and corner, because the NMOS alone has a gm/gds near 40.
xmn0b ibias ibias nstack0 vss sg13_lv_nmos w=8u l=1u ng=2    $ 8x the lower W/L, holds the lower drain
xmn0a nstack0 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1      $ long lower device sets the ratio

* MIRROR INTO THE PMOS DIODE
xmn1b nswitch ibias nstack1 vss sg13_lv_nmos w=8u l=1u ng=2
xmn1a nstack1 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1
xmnen pgate en nswitch vss sg13_lv_nmos w=4u l=0.13u ng=1    $ opens the branch with en low

* PMOS BANK
xmp0 pgate pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4         $ gm/ID about 11, gm/gds above 200
xmp1 ib1 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xmp2 ib2 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xmp3 ib3 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xmp4 ib4 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* DISABLE
xmpoff pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends bias
