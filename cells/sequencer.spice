.subckt sequencer en clkc run hold bias_en vdd vss

* enable inverse, also the counter reset
xmenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* CLOCK GATE
* The clock runs only while en and run differ, that is while counting and while
* stopping. A stopped clock rests high, so enabling it never makes a rising edge.
* When en falls with the clock low, stopping it makes a rising edge that clears the
* counter. That edge must come after en has cleared run_master through the release
* gate, or it latches a count of 7: the select turns to hold through the pmos only
* once bias_en has fallen, and the long pull-down on stopped makes the edge slow.
xmsel_run_n stopped en run vss sg13_lv_nmos w=0.3u l=0.13u
xmsel_run_p stopped enb run vdd sg13_lv_pmos w=0.3u l=0.13u
xmsel_hold_n stopped enb hold vss sg13_lv_nmos w=0.3u l=0.13u    $ passes hold low at a stop; high only to vdd - vth
xmsel_hold_p stopped bias_en hold vdd sg13_lv_pmos w=0.3u l=0.13u $ bias_en falls after enb, only with run low
* The gate and the clock inverter have 0.5 um channels to slow both clock edges. With
* 0.13 um channels an edge switched every counter latch within one timestep, and the
* PSP Newton iterate, which has no voltage limiting, diverged at crossed corners.
xmgate_n1 clock_b clkc vss vss sg13_lv_nmos w=0.5u l=0.5u
xmgate_n2 clock_b stopped vss vss sg13_lv_nmos w=0.5u l=2u     $ stop edge 0.5 ns or more after run_master_b rises, at the locked corners
xmgate_p1 clock_b_s stopped vdd vdd sg13_lv_pmos w=2u l=0.5u       $ series pair, edges near those of the clkc pull-down
xmgate_p2 clock_b clkc clock_b_s vdd sg13_lv_pmos w=2u l=0.5u
xmclock_n clock clock_b vss vss sg13_lv_nmos w=0.5u l=0.5u
xmclock_p clock clock_b vdd vdd sg13_lv_pmos w=1u l=0.5u

* COUNTER
* Three static toggle flip-flops in a ripple chain, each clocked on its rising edge.
* Reset acts through the master feedback, which is closed only while the clock is
* high, so a stage clears once its clock rests high. The stage before it clears
* first and lifts that clock.
* On a supply ramp the stages sit near mid-supply until the supply nears the
* threshold voltage, and then clear one after another within a single timestep.
* At cold corners the PSP Newton iterate diverged there, so a gate capacitor to
* vdd on each qb starts the stage near its cleared state.

* stage 0
xm0in_n stage0_master clock_b q0b vss sg13_lv_nmos w=0.3u l=0.13u
xm0in_p stage0_master clock q0b vdd sg13_lv_pmos w=0.3u l=0.13u
xm0fwd_n stage0_master_b stage0_master vss vss sg13_lv_nmos w=0.3u l=0.13u
xm0fwd_p stage0_master_b stage0_master vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm0fb_n1 stage0_master_fb stage0_master_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xm0fb_n2 stage0_master_fb enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xm0fb_p1 stage0_master_fb_s enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm0fb_p2 stage0_master_fb stage0_master_b stage0_master_fb_s vdd sg13_lv_pmos w=0.6u l=0.13u
xm0hold_n stage0_master clock stage0_master_fb vss sg13_lv_nmos w=0.3u l=0.13u
xm0hold_p stage0_master clock_b stage0_master_fb vdd sg13_lv_pmos w=0.3u l=0.13u
xm0pass_n stage0_slave clock stage0_master_b vss sg13_lv_nmos w=0.3u l=0.13u
xm0pass_p stage0_slave clock_b stage0_master_b vdd sg13_lv_pmos w=0.3u l=0.13u
xm0q_n q0 stage0_slave vss vss sg13_lv_nmos w=0.3u l=0.13u
xm0q_p q0 stage0_slave vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm0qb_n q0b q0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm0qb_p q0b q0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm0start vdd q0b vdd vdd sg13_lv_pmos w=2u l=1u           $ lifts q0b on a ramp, like xmrstart
xm0keep_n stage0_slave clock_b q0b vss sg13_lv_nmos w=0.3u l=0.13u
xm0keep_p stage0_slave clock q0b vdd sg13_lv_pmos w=0.3u l=0.13u

* stage 1
xm1in_n stage1_master q0 q1b vss sg13_lv_nmos w=0.3u l=0.13u
xm1in_p stage1_master q0b q1b vdd sg13_lv_pmos w=0.3u l=0.13u
xm1fwd_n stage1_master_b stage1_master vss vss sg13_lv_nmos w=0.3u l=0.13u
xm1fwd_p stage1_master_b stage1_master vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm1fb_n1 stage1_master_fb stage1_master_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xm1fb_n2 stage1_master_fb enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xm1fb_p1 stage1_master_fb_s enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm1fb_p2 stage1_master_fb stage1_master_b stage1_master_fb_s vdd sg13_lv_pmos w=0.6u l=0.13u
xm1hold_n stage1_master q0b stage1_master_fb vss sg13_lv_nmos w=0.3u l=0.13u
xm1hold_p stage1_master q0 stage1_master_fb vdd sg13_lv_pmos w=0.3u l=0.13u
xm1pass_n stage1_slave q0b stage1_master_b vss sg13_lv_nmos w=0.3u l=0.13u
xm1pass_p stage1_slave q0 stage1_master_b vdd sg13_lv_pmos w=0.3u l=0.13u
xm1q_n q1 stage1_slave vss vss sg13_lv_nmos w=0.3u l=0.13u
xm1q_p q1 stage1_slave vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm1qb_n q1b q1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm1qb_p q1b q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm1start vdd q1b vdd vdd sg13_lv_pmos w=2u l=1u
xm1keep_n stage1_slave q0 q1b vss sg13_lv_nmos w=0.3u l=0.13u
xm1keep_p stage1_slave q0b q1b vdd sg13_lv_pmos w=0.3u l=0.13u

* stage 2
xm2in_n stage2_master q1 q2b vss sg13_lv_nmos w=0.3u l=0.13u
xm2in_p stage2_master q1b q2b vdd sg13_lv_pmos w=0.3u l=0.13u
xm2fwd_n stage2_master_b stage2_master vss vss sg13_lv_nmos w=0.3u l=0.13u
xm2fwd_p stage2_master_b stage2_master vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm2fb_n1 stage2_master_fb stage2_master_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xm2fb_n2 stage2_master_fb enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xm2fb_p1 stage2_master_fb_s enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm2fb_p2 stage2_master_fb stage2_master_b stage2_master_fb_s vdd sg13_lv_pmos w=0.6u l=0.13u
xm2hold_n stage2_master q1b stage2_master_fb vss sg13_lv_nmos w=0.3u l=0.13u
xm2hold_p stage2_master q1 stage2_master_fb vdd sg13_lv_pmos w=0.3u l=0.13u
xm2pass_n stage2_slave q1b stage2_master_b vss sg13_lv_nmos w=0.3u l=0.13u
xm2pass_p stage2_slave q1 stage2_master_b vdd sg13_lv_pmos w=0.3u l=0.13u
xm2q_n q2 stage2_slave vss vss sg13_lv_nmos w=0.3u l=0.13u
xm2q_p q2 stage2_slave vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm2qb_n q2b q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm2qb_p q2b q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm2start vdd q2b vdd vdd sg13_lv_pmos w=2u l=1u
xm2keep_n stage2_slave q1 q2b vss sg13_lv_nmos w=0.3u l=0.13u
xm2keep_p stage2_slave q1b q2b vdd sg13_lv_pmos w=0.3u l=0.13u

* RELEASE CONDITION
* Count 7 with en high. The en input keeps a count of 7 from setting run when en
* falls with the clock low, because stopping the clock then makes a rising edge
* before the counter clears (see the clock gate). Inputs that change least sit
* nearest vdd, which limits how far the floating stack nodes are lifted above vdd.
xmnext_n1 next enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnext_n2 next q0b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnext_n3 next q1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnext_n4 next q2b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnext_p1 next_p1 enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmnext_p2 next_p2 q2b next_p1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmnext_p3 next_p3 q1b next_p2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmnext_p4 next q0b next_p3 vdd sg13_lv_pmos w=0.6u l=0.13u

* RUN FLIP-FLOP
* It has no reset, because en low must not clear it before the next carrier edge.
* A supply ramp brings it up cleared, and any other state is cleared by the first
* carrier edge, because run high with en low starts the clock. A bench with a steady
* supply has no ramp, and run high is then a valid operating point, so the initial
* condition at the end starts it cleared.
xmrin_n run_master clock_b next vss sg13_lv_nmos w=0.3u l=0.13u
xmrin_p run_master clock next vdd sg13_lv_pmos w=0.3u l=0.13u
xmrfwd_n run_master_b run_master vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrfwd_p run_master_b run_master vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmrfb_n run_master_fb run_master_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrfb_p run_master_fb run_master_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmrhold_n run_master clock run_master_fb vss sg13_lv_nmos w=0.3u l=0.13u
xmrhold_p run_master clock_b run_master_fb vdd sg13_lv_pmos w=0.3u l=0.13u
xmrstart vdd run_master_b vdd vdd sg13_lv_pmos w=2u l=1u         $ gate capacitance to vdd lifts run_master_b on a ramp
xmrclear vss run_master vss vss sg13_lv_nmos w=2u l=1u           $ holds run_master low on a ramp, away from the trip point
xmrpass_n run_slave clock run_master_b vss sg13_lv_nmos w=0.3u l=0.13u
xmrpass_p run_slave clock_b run_master_b vdd sg13_lv_pmos w=0.3u l=0.13u
xmrkeep_n run_slave clock_b hold vss sg13_lv_nmos w=0.3u l=0.13u
xmrkeep_p run_slave clock hold vdd sg13_lv_pmos w=0.3u l=0.13u

* OUTPUTS
* run drives the bridge's enable gates and hold the integrator switches. hold is
* taken from run and bias_en from hold, so at a stop bias_en falls after run.
xmrun_n run run_slave vss vss sg13_lv_nmos w=1u l=0.13u            $ 8 um of bridge gates and 20 fF of route
xmrun_p run run_slave vdd vdd sg13_lv_pmos w=2u l=0.13u
xmhold_n hold run vss vss sg13_lv_nmos w=2u l=0.13u                $ 100 um of switch gates and 30 fF of route
xmhold_p hold run vdd vdd sg13_lv_pmos w=4u l=0.13u
xmbias_n1 bias_en hold bias_s vss sg13_lv_nmos w=1u l=0.13u
xmbias_n2 bias_s enb vss vss sg13_lv_nmos w=1u l=0.13u
xmbias_p1 bias_en enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbias_p2 bias_en hold vdd vdd sg13_lv_pmos w=1u l=0.13u

.ic v(run)=0 v(run_master)=0
.ends sequencer
