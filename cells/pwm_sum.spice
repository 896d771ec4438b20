.subckt pwm_sum lfp lfn inp inn tri tref cp cn vdd vss

* Every unit is a 200 kohm rppd, 20 per side. Keep them separate instances, because the layout interdigitates the two sides.

* CP SIDE
xr_carrier1 tri cp vss rppd w=0.5u l=38.8u b=9
xr_carrier2 tri cp vss rppd w=0.5u l=38.8u b=9
xr_carrier3 tri cp vss rppd w=0.5u l=38.8u b=9
xr_carrier4 tri cp vss rppd w=0.5u l=38.8u b=9
xr_carrier5 tri cp vss rppd w=0.5u l=38.8u b=9
xr_carrier6 tri cp vss rppd w=0.5u l=38.8u b=9
xr_carrier7 tri cp vss rppd w=0.5u l=38.8u b=9
xr_carrier8 tri cp vss rppd w=0.5u l=38.8u b=9
xr_carrier9 tri cp vss rppd w=0.5u l=38.8u b=9
xr_inp1 inp cp vss rppd w=0.5u l=38.8u b=9
xr_inp2 inp cp vss rppd w=0.5u l=38.8u b=9
xr_inp3 inp cp vss rppd w=0.5u l=38.8u b=9
xr_inp4 inp cp vss rppd w=0.5u l=38.8u b=9
xr_lfp1 lfp cp vss rppd w=0.5u l=38.8u b=9
xr_lfp2 lfp cp vss rppd w=0.5u l=38.8u b=9
xr_lfp3 lfp cp vss rppd w=0.5u l=38.8u b=9
xr_lfp4 lfp cp vss rppd w=0.5u l=38.8u b=9
xr_pullupp1 vdd cp vss rppd w=0.5u l=38.8u b=9
xr_pullupp2 vdd cp vss rppd w=0.5u l=38.8u b=9
xr_pullupp3 vdd cp vss rppd w=0.5u l=38.8u b=9

* CN SIDE
xr_ref1 tref cn vss rppd w=0.5u l=38.8u b=9
xr_ref2 tref cn vss rppd w=0.5u l=38.8u b=9
xr_ref3 tref cn vss rppd w=0.5u l=38.8u b=9
xr_ref4 tref cn vss rppd w=0.5u l=38.8u b=9
xr_ref5 tref cn vss rppd w=0.5u l=38.8u b=9
xr_ref6 tref cn vss rppd w=0.5u l=38.8u b=9
xr_ref7 tref cn vss rppd w=0.5u l=38.8u b=9
xr_ref8 tref cn vss rppd w=0.5u l=38.8u b=9
xr_ref9 tref cn vss rppd w=0.5u l=38.8u b=9
xr_inn1 inn cn vss rppd w=0.5u l=38.8u b=9
xr_inn2 inn cn vss rppd w=0.5u l=38.8u b=9
xr_inn3 inn cn vss rppd w=0.5u l=38.8u b=9
xr_inn4 inn cn vss rppd w=0.5u l=38.8u b=9
xr_lfn1 lfn cn vss rppd w=0.5u l=38.8u b=9
xr_lfn2 lfn cn vss rppd w=0.5u l=38.8u b=9
xr_lfn3 lfn cn vss rppd w=0.5u l=38.8u b=9
xr_lfn4 lfn cn vss rppd w=0.5u l=38.8u b=9
xr_pullupn1 vdd cn vss rppd w=0.5u l=38.8u b=9
xr_pullupn2 vdd cn vss rppd w=0.5u l=38.8u b=9
xr_pullupn3 vdd cn vss rppd w=0.5u l=38.8u b=9
.ends pwm_sum
