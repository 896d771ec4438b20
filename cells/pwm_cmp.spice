.subckt pwm_cmp cp cn out ib vdd vss load_p load_n

* BIAS
xm_bias ib ib vss vss sg13_lv_nmos w=10u l=2u                   ; 10 uA reference, long L so the tail tracks it over input common mode
xm_tail tail ib vss vss sg13_lv_nmos w=10u l=2u m=3             ; 30 uA, weak inversion keeps 0.2 V headroom at ss_cold

* PREAMPLIFIER
xm_in_n load_n cn tail vss sg13_lv_nmos w=8u l=0.25u ng=2       ; gm/ID about 22, L = 0.25 um for its lower threshold
xm_in_p load_p cp tail vss sg13_lv_nmos w=8u l=0.25u ng=2       ; two 4 um fingers each, drawn cn cp cp cn
xm_diode_n load_n load_n vdd vdd sg13_lv_pmos w=1u l=0.13u m=3
xm_diode_p load_p load_p vdd vdd sg13_lv_pmos w=1u l=0.13u m=3
xm_cross_n load_n load_p vdd vdd sg13_lv_pmos w=1u l=0.13u m=2  ; cross-coupled to diode ratio 2/3, gain near 5 and no hysteresis
xm_cross_p load_p load_n vdd vdd sg13_lv_pmos w=1u l=0.13u m=2

* MIRROR STAGE
xm_ref_p mirror load_n vdd vdd sg13_lv_pmos w=1u l=0.13u m=4
xm_ref_n mirror mirror vss vss sg13_lv_nmos w=1u l=0.13u m=4
xm_gain_p gain load_p vdd vdd sg13_lv_pmos w=1u l=0.13u m=4
xm_gain_n gain mirror vss vss sg13_lv_nmos w=1u l=0.13u m=4

* OUTPUT STAGE
* The pull-down copies the mirror diode and the pull-up copies the preamplifier loads, so the stage trips
* where the gain node balances. Keep these unit sizes equal to the ones above.
xm_drive_n drive gain vss vss sg13_lv_nmos w=1u l=0.13u m=2
xm_drive_p drive load_n vdd vdd sg13_lv_pmos w=1u l=0.13u m=2
xm_out_n out drive vss vss sg13_lv_nmos w=2u l=0.13u ng=2       ; threshold lowered toward the replica balance point
xm_out_p out drive vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends pwm_cmp
