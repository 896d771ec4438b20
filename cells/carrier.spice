.subckt carrier clk tri tref ib en hold vdd vss

* ENABLE AND BIAS
xm_en_b_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_en_b_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_bias ib ib vss vss sg13_lv_nmos w=2u l=2u m=5                     ; 10 uA, 1 uA/um unit shared by every tail and sink
xm_bias_off ib en_b vss vss sg13_lv_nmos w=0.5u l=0.13u              ; mirror gates held low while disabled

* CLOCK GATE
* The ramp resistor is driven by a three-state inverter with matched n and p on-resistance (about 650 ohm),
* so the up and down currents agree to 0.1 %. It floats while disabled, because the summing network
* would otherwise draw current through the ramp and servo resistors.
xm_nand_n1 gated clk nand_mid vss sg13_lv_nmos w=1u l=0.13u
xm_nand_n2 nand_mid en vss vss sg13_lv_nmos w=1u l=0.13u
xm_nand_p1 gated clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_nand_p2 gated en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_buffer_n clock_b gated vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_buffer_p clock_b gated vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_driver_n ramp_drive clock_b driver_n vss sg13_lv_nmos w=2u l=0.13u  ; two 2 um devices in series, 650 ohm
xm_driver_n_en driver_n en vss vss sg13_lv_nmos w=2u l=0.13u
xm_driver_p ramp_drive clock_b driver_p vdd sg13_lv_pmos w=6u l=0.13u  ; two 6 um devices in series, 690 ohm
xm_driver_p_en driver_p en_b vdd vdd sg13_lv_pmos w=6u l=0.13u

* MID-SUPPLY REFERENCE
xm_divider_switch divider_top en_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xr_divider1 divider_top divider1 vss rppd w=0.5u l=38.8u b=9         ; eight 200 kohm units, 0.75 uA
xr_divider2 divider1 divider2 vss rppd w=0.5u l=38.8u b=9
xr_divider3 divider2 divider3 vss rppd w=0.5u l=38.8u b=9
xr_divider4 divider3 mid vss rppd w=0.5u l=38.8u b=9
xr_divider5 mid divider5 vss rppd w=0.5u l=38.8u b=9
xr_divider6 divider5 divider6 vss rppd w=0.5u l=38.8u b=9
xr_divider7 divider6 divider7 vss rppd w=0.5u l=38.8u b=9
xr_divider8 divider7 vss vss rppd w=0.5u l=38.8u b=9
xc_mid mid vss cap_cmim w=26u l=26u                                  ; 1 pF

* TREF BUFFER
xm_tref_tail tref_tail ib vss vss sg13_lv_nmos w=2u l=2u             ; 2 uA
xm_tref_fb tref_load tref tref_tail vss sg13_lv_nmos w=2u l=0.5u     ; weak inversion, source 0.25 V above vss at ss_cold
xm_tref_in tref_stage mid tref_tail vss sg13_lv_nmos w=2u l=0.5u
xm_tref_diode tref_load tref_load vdd vdd sg13_lv_pmos w=1u l=0.5u
xm_tref_mirror tref_stage tref_load vdd vdd sg13_lv_pmos w=1u l=0.5u
xm_tref_off tref_stage en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_tref_source tref tref_stage vdd vdd sg13_lv_pmos w=1u l=0.5u m=6  ; same density as the mirror at 6 uA
xm_tref_sink tref ib vss vss sg13_lv_nmos w=2u l=2u m=5              ; 10 uA, above the largest current the summing network returns
xc_tref_miller tref_stage tref cap_cmim w=18u l=18u                  ; 0.5 pF

* RAMP INTEGRATOR
xm_ramp_tail ramp_tail ib vss vss sg13_lv_nmos w=2u l=2u m=2         ; 4 uA
xm_ramp_fb ramp_load sum ramp_tail vss sg13_lv_nmos w=4u l=0.5u      ; weak inversion, source 0.25 V above vss at ss_cold
xm_ramp_in ramp_stage tref ramp_tail vss sg13_lv_nmos w=4u l=0.5u
xm_ramp_diode ramp_load ramp_load vdd vdd sg13_lv_pmos w=2u l=0.5u
xm_ramp_mirror ramp_stage ramp_load vdd vdd sg13_lv_pmos w=2u l=0.5u
xm_ramp_off ramp_stage en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_ramp_source tri ramp_stage vdd vdd sg13_lv_pmos w=2u l=0.5u m=8   ; same density as the mirror at 16 uA
xm_ramp_sink tri ib vss vss sg13_lv_nmos w=2u l=2u m=10              ; 20 uA, covers the summing network at the bottom of the ramp at ff_cold
xc_ramp_miller ramp_stage tri cap_cmim w=18u l=18u                   ; 0.5 pF, unity-gain frequency near 15 MHz
xr_ramp ramp_drive sum vss rppd w=0.5u l=38.8u b=9                   ; 200 kohm, charge current VDD/400 kohm
xc_ramp tri sum cap_cmim w=44.6u l=44.6u                             ; 3.0 pF, A/VDD = 0.42

* MID-LEVEL SERVO
* Filtered DC feedback around the integrator. The filter capacitor returns to tref, so it starts near
* its final charge after EN.
xr_servo1 tri servo1 vss rppd w=0.5u l=38.8u b=9
xr_servo2 servo1 servo_filter vss rppd w=0.5u l=38.8u b=9
xr_servo3 servo_filter sum vss rppd w=0.5u l=38.8u b=9
xc_servo servo_filter tref cap_cmim w=72.6u l=72.6u                  ; 7.9 pF, damping ratio near 0.65

* FAST SETTLING IN HOLD
* While the bridge is held the filter is bypassed, so the servo is a single 400 kohm pole that
* brings the mid-level near its final value before release. Left alone it overshot by 25 mV
* and was still moving 8 us after release, which the loop followed as an offset.
xm_servo_fast servo_filter hold sum vss sg13_lv_nmos w=4u l=0.13u     ; 16.5 kohm at ss_cold, small against 200 kohm

.ends carrier
