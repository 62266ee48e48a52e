* RAKTO capture array

.subckt rakto_capture hit en ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p
+ ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n ph9_p ph9_n ph10_p ph10_n ph11_p ph11_n ph12_p
+ ph12_n ph13_p ph13_n ph14_p ph14_n ph15_p ph15_n ph16_p ph16_n ph17_p ph17_n ph18_p ph18_n
+ ph19_p ph19_n ph20_p ph20_n ph21_p ph21_n ph22_p ph22_n ph23_p ph23_n ph24_p ph24_n ph25_p
+ ph25_n ph26_p ph26_n ph27_p ph27_n ph28_p ph28_n ph29_p ph29_n ph30_p ph30_n ph31_p ph31_n
+ dm2_p dm2_n dm1_p dm1_n d32_p d32_n d33_p d33_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 hit_late VPWR VSS

* buffer HIT into eight branches
xtree hit c0 c1 c2 c3 c4 c5 c6 c7 hit_late VPWR VSS rakto_hitbuf

* bias the preamplifier tails
* The tails take their current from a replica of a preamplifier with poly loads, so the
* latch inputs sit a fixed share of VDD below VDD whatever the line draws.
xbias en nbias VPWR VSS rakto_capbias

* sample each phase, four latches on a branch
xs0 ph0_p ph0_n c0 nbias q0 qb0 VPWR VSS rakto_saff
xs1 ph1_p ph1_n c0 nbias q1 qb1 VPWR VSS rakto_saff
xs2 ph2_p ph2_n c0 nbias q2 qb2 VPWR VSS rakto_saff
xs3 ph3_p ph3_n c0 nbias q3 qb3 VPWR VSS rakto_saff
xs4 ph4_p ph4_n c1 nbias q4 qb4 VPWR VSS rakto_saff
xs5 ph5_p ph5_n c1 nbias q5 qb5 VPWR VSS rakto_saff
xs6 ph6_p ph6_n c1 nbias q6 qb6 VPWR VSS rakto_saff
xs7 ph7_p ph7_n c1 nbias q7 qb7 VPWR VSS rakto_saff
xs8 ph8_p ph8_n c2 nbias q8 qb8 VPWR VSS rakto_saff
xs9 ph9_p ph9_n c2 nbias q9 qb9 VPWR VSS rakto_saff
xs10 ph10_p ph10_n c2 nbias q10 qb10 VPWR VSS rakto_saff
xs11 ph11_p ph11_n c2 nbias q11 qb11 VPWR VSS rakto_saff
xs12 ph12_p ph12_n c3 nbias q12 qb12 VPWR VSS rakto_saff
xs13 ph13_p ph13_n c3 nbias q13 qb13 VPWR VSS rakto_saff
xs14 ph14_p ph14_n c3 nbias q14 qb14 VPWR VSS rakto_saff
xs15 ph15_p ph15_n c3 nbias q15 qb15 VPWR VSS rakto_saff
xs16 ph16_p ph16_n c4 nbias q16 qb16 VPWR VSS rakto_saff
xs17 ph17_p ph17_n c4 nbias q17 qb17 VPWR VSS rakto_saff
xs18 ph18_p ph18_n c4 nbias q18 qb18 VPWR VSS rakto_saff
xs19 ph19_p ph19_n c4 nbias q19 qb19 VPWR VSS rakto_saff
xs20 ph20_p ph20_n c5 nbias q20 qb20 VPWR VSS rakto_saff
xs21 ph21_p ph21_n c5 nbias q21 qb21 VPWR VSS rakto_saff
xs22 ph22_p ph22_n c5 nbias q22 qb22 VPWR VSS rakto_saff
xs23 ph23_p ph23_n c5 nbias q23 qb23 VPWR VSS rakto_saff
xs24 ph24_p ph24_n c6 nbias q24 qb24 VPWR VSS rakto_saff
xs25 ph25_p ph25_n c6 nbias q25 qb25 VPWR VSS rakto_saff
xs26 ph26_p ph26_n c6 nbias q26 qb26 VPWR VSS rakto_saff
xs27 ph27_p ph27_n c6 nbias q27 qb27 VPWR VSS rakto_saff
xs28 ph28_p ph28_n c7 nbias q28 qb28 VPWR VSS rakto_saff
xs29 ph29_p ph29_n c7 nbias q29 qb29 VPWR VSS rakto_saff
xs30 ph30_p ph30_n c7 nbias q30 qb30 VPWR VSS rakto_saff
xs31 ph31_p ph31_n c7 nbias q31 qb31 VPWR VSS rakto_saff

* load the end phases with latches that never clock
xs_dm2 dm2_p dm2_n VSS nbias q_dm2 qb_dm2 VPWR VSS rakto_saff
xs_dm1 dm1_p dm1_n VSS nbias q_dm1 qb_dm1 VPWR VSS rakto_saff
xs_d32 d32_p d32_n VSS nbias q_d32 qb_d32 VPWR VSS rakto_saff
xs_d33 d33_p d33_n VSS nbias q_d33 qb_d33 VPWR VSS rakto_saff

* Floorplan: the array sits directly below the core, one 11 um latch column under each
* phase, so slice k (22 um pitch) feeds the two columns under it and the four dummy
* phases feed dummy latches under slices 0 and 17. Every phase run, from the interpolator
* track at the foot of its slice to its preamplifier input, is 15 um of metal on each side.
* add estimated phase runs, 15 um at 0.15 fF/um, as plain capacitors
cwire_ph0_p ph0_p VSS 2.25f
cwire_ph0_n ph0_n VSS 2.25f
cwire_ph1_p ph1_p VSS 2.25f
cwire_ph1_n ph1_n VSS 2.25f
cwire_ph2_p ph2_p VSS 2.25f
cwire_ph2_n ph2_n VSS 2.25f
cwire_ph3_p ph3_p VSS 2.25f
cwire_ph3_n ph3_n VSS 2.25f
cwire_ph4_p ph4_p VSS 2.25f
cwire_ph4_n ph4_n VSS 2.25f
cwire_ph5_p ph5_p VSS 2.25f
cwire_ph5_n ph5_n VSS 2.25f
cwire_ph6_p ph6_p VSS 2.25f
cwire_ph6_n ph6_n VSS 2.25f
cwire_ph7_p ph7_p VSS 2.25f
cwire_ph7_n ph7_n VSS 2.25f
cwire_ph8_p ph8_p VSS 2.25f
cwire_ph8_n ph8_n VSS 2.25f
cwire_ph9_p ph9_p VSS 2.25f
cwire_ph9_n ph9_n VSS 2.25f
cwire_ph10_p ph10_p VSS 2.25f
cwire_ph10_n ph10_n VSS 2.25f
cwire_ph11_p ph11_p VSS 2.25f
cwire_ph11_n ph11_n VSS 2.25f
cwire_ph12_p ph12_p VSS 2.25f
cwire_ph12_n ph12_n VSS 2.25f
cwire_ph13_p ph13_p VSS 2.25f
cwire_ph13_n ph13_n VSS 2.25f
cwire_ph14_p ph14_p VSS 2.25f
cwire_ph14_n ph14_n VSS 2.25f
cwire_ph15_p ph15_p VSS 2.25f
cwire_ph15_n ph15_n VSS 2.25f
cwire_ph16_p ph16_p VSS 2.25f
cwire_ph16_n ph16_n VSS 2.25f
cwire_ph17_p ph17_p VSS 2.25f
cwire_ph17_n ph17_n VSS 2.25f
cwire_ph18_p ph18_p VSS 2.25f
cwire_ph18_n ph18_n VSS 2.25f
cwire_ph19_p ph19_p VSS 2.25f
cwire_ph19_n ph19_n VSS 2.25f
cwire_ph20_p ph20_p VSS 2.25f
cwire_ph20_n ph20_n VSS 2.25f
cwire_ph21_p ph21_p VSS 2.25f
cwire_ph21_n ph21_n VSS 2.25f
cwire_ph22_p ph22_p VSS 2.25f
cwire_ph22_n ph22_n VSS 2.25f
cwire_ph23_p ph23_p VSS 2.25f
cwire_ph23_n ph23_n VSS 2.25f
cwire_ph24_p ph24_p VSS 2.25f
cwire_ph24_n ph24_n VSS 2.25f
cwire_ph25_p ph25_p VSS 2.25f
cwire_ph25_n ph25_n VSS 2.25f
cwire_ph26_p ph26_p VSS 2.25f
cwire_ph26_n ph26_n VSS 2.25f
cwire_ph27_p ph27_p VSS 2.25f
cwire_ph27_n ph27_n VSS 2.25f
cwire_ph28_p ph28_p VSS 2.25f
cwire_ph28_n ph28_n VSS 2.25f
cwire_ph29_p ph29_p VSS 2.25f
cwire_ph29_n ph29_n VSS 2.25f
cwire_ph30_p ph30_p VSS 2.25f
cwire_ph30_n ph30_n VSS 2.25f
cwire_ph31_p ph31_p VSS 2.25f
cwire_ph31_n ph31_n VSS 2.25f
cwire_dm2_p dm2_p VSS 2.25f
cwire_dm2_n dm2_n VSS 2.25f
cwire_dm1_p dm1_p VSS 2.25f
cwire_dm1_n dm1_n VSS 2.25f
cwire_d32_p d32_p VSS 2.25f
cwire_d32_n d32_n VSS 2.25f
cwire_d33_p d33_p VSS 2.25f
cwire_d33_n d33_n VSS 2.25f

* add estimated bias wire along the 36 columns, 400 um at 0.15 fF/um
cwire_nbias nbias VSS 60f

* strap the far ends of the branches on met2
* The strap averages the eight branch drivers, so the mismatch of one branch inverter no
* longer shows as HIT skew. Each span runs 44 um, 0.5 um wide, between latch groups.
rstrap0 c0 c1 sky130_fd_pr__res_generic_m2 W=0.5 L=44 m=1
rstrap1 c1 c2 sky130_fd_pr__res_generic_m2 W=0.5 L=44 m=1
rstrap2 c2 c3 sky130_fd_pr__res_generic_m2 W=0.5 L=44 m=1
rstrap3 c3 c4 sky130_fd_pr__res_generic_m2 W=0.5 L=44 m=1
rstrap4 c4 c5 sky130_fd_pr__res_generic_m2 W=0.5 L=44 m=1
rstrap5 c5 c6 sky130_fd_pr__res_generic_m2 W=0.5 L=44 m=1
rstrap6 c6 c7 sky130_fd_pr__res_generic_m2 W=0.5 L=44 m=1

* add estimated branch wire, 45 um, and strap, 44 um, at 0.15 fF/um, as plain capacitors
cwire_c0 c0 VSS 10.3f
cwire_c1 c1 VSS 13.6f
cwire_c2 c2 VSS 13.6f
cwire_c3 c3 VSS 13.6f
cwire_c4 c4 VSS 13.6f
cwire_c5 c5 VSS 13.6f
cwire_c6 c6 VSS 13.6f
cwire_c7 c7 VSS 10.3f

* add estimated wire to the encoder register, 60 um at 0.15 fF/um
cwire_q0 q0 VSS 9f
cwire_q1 q1 VSS 9f
cwire_q2 q2 VSS 9f
cwire_q3 q3 VSS 9f
cwire_q4 q4 VSS 9f
cwire_q5 q5 VSS 9f
cwire_q6 q6 VSS 9f
cwire_q7 q7 VSS 9f
cwire_q8 q8 VSS 9f
cwire_q9 q9 VSS 9f
cwire_q10 q10 VSS 9f
cwire_q11 q11 VSS 9f
cwire_q12 q12 VSS 9f
cwire_q13 q13 VSS 9f
cwire_q14 q14 VSS 9f
cwire_q15 q15 VSS 9f
cwire_q16 q16 VSS 9f
cwire_q17 q17 VSS 9f
cwire_q18 q18 VSS 9f
cwire_q19 q19 VSS 9f
cwire_q20 q20 VSS 9f
cwire_q21 q21 VSS 9f
cwire_q22 q22 VSS 9f
cwire_q23 q23 VSS 9f
cwire_q24 q24 VSS 9f
cwire_q25 q25 VSS 9f
cwire_q26 q26 VSS 9f
cwire_q27 q27 VSS 9f
cwire_q28 q28 VSS 9f
cwire_q29 q29 VSS 9f
cwire_q30 q30 VSS 9f
cwire_q31 q31 VSS 9f
cwire_late hit_late VSS 9f

.ends rakto_capture
