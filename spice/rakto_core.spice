* RAKTO delay line core
* Wire loads come from the extraction of layout/rakto_core.tcl.

.subckt rakto_core refp refn vctrl vbn VPWR VSS tap0_p tap0_n tap5_p tap5_n tap16_p tap16_n
+ ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n
+ ph8_p ph8_n ph9_p ph9_n ph10_p ph10_n ph11_p ph11_n ph12_p ph12_n ph13_p ph13_n ph14_p ph14_n ph15_p ph15_n
+ ph16_p ph16_n ph17_p ph17_n ph18_p ph18_n ph19_p ph19_n ph20_p ph20_n ph21_p ph21_n ph22_p ph22_n ph23_p ph23_n
+ ph24_p ph24_n ph25_p ph25_n ph26_p ph26_n ph27_p ph27_n ph28_p ph28_n ph29_p ph29_n ph30_p ph30_n ph31_p ph31_n
+ dm2_p dm2_n dm1_p dm1_n d32_p d32_n d33_p d33_n

* cell A and dummy slice 0
xcella refp refn a_p a_n vctrl vbn VPWR VSS rakto_dcell
xs0 a_p a_n tap0_p tap0_n dm2_p dm2_n dm1_p dm1_n vctrl vbn VPWR VSS rakto_slice

* slices 1 to 16
xs1 tap0_p tap0_n tap1_p tap1_n ph0_p ph0_n ph1_p ph1_n vctrl vbn VPWR VSS rakto_slice
xs2 tap1_p tap1_n tap2_p tap2_n ph2_p ph2_n ph3_p ph3_n vctrl vbn VPWR VSS rakto_slice
xs3 tap2_p tap2_n tap3_p tap3_n ph4_p ph4_n ph5_p ph5_n vctrl vbn VPWR VSS rakto_slice
xs4 tap3_p tap3_n tap4_p tap4_n ph6_p ph6_n ph7_p ph7_n vctrl vbn VPWR VSS rakto_slice
xs5 tap4_p tap4_n tap5_p tap5_n ph8_p ph8_n ph9_p ph9_n vctrl vbn VPWR VSS rakto_slice
xs6 tap5_p tap5_n tap6_p tap6_n ph10_p ph10_n ph11_p ph11_n vctrl vbn VPWR VSS rakto_slice
xs7 tap6_p tap6_n tap7_p tap7_n ph12_p ph12_n ph13_p ph13_n vctrl vbn VPWR VSS rakto_slice
xs8 tap7_p tap7_n tap8_p tap8_n ph14_p ph14_n ph15_p ph15_n vctrl vbn VPWR VSS rakto_slice
xs9 tap8_p tap8_n tap9_p tap9_n ph16_p ph16_n ph17_p ph17_n vctrl vbn VPWR VSS rakto_slice
xs10 tap9_p tap9_n tap10_p tap10_n ph18_p ph18_n ph19_p ph19_n vctrl vbn VPWR VSS rakto_slice
xs11 tap10_p tap10_n tap11_p tap11_n ph20_p ph20_n ph21_p ph21_n vctrl vbn VPWR VSS rakto_slice
xs12 tap11_p tap11_n tap12_p tap12_n ph22_p ph22_n ph23_p ph23_n vctrl vbn VPWR VSS rakto_slice
xs13 tap12_p tap12_n tap13_p tap13_n ph24_p ph24_n ph25_p ph25_n vctrl vbn VPWR VSS rakto_slice
xs14 tap13_p tap13_n tap14_p tap14_n ph26_p ph26_n ph27_p ph27_n vctrl vbn VPWR VSS rakto_slice
xs15 tap14_p tap14_n tap15_p tap15_n ph28_p ph28_n ph29_p ph29_n vctrl vbn VPWR VSS rakto_slice
xs16 tap15_p tap15_n tap16_p tap16_n ph30_p ph30_n ph31_p ph31_n vctrl vbn VPWR VSS rakto_slice

* dummy slice 17 and cell 18
* Cell 18 is only the gate pair of a next cell, unpowered, because its output drives nothing.
xs17 tap16_p tap16_n tap17_p tap17_n d32_p d32_n d33_p d33_n vctrl vbn VPWR VSS rakto_slice
xcell18_p VSS tap17_p VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcell18_n VSS tap17_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fbbuf input replicas on taps without a real fbbuf
* The gate-only pair is always inverted, so it slightly over-estimates the
* capacitance of the real input pair, whose devices sit in saturation.
xfb1_p VSS tap1_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb1_n VSS tap1_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb2_p VSS tap2_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb2_n VSS tap2_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb3_p VSS tap3_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb3_n VSS tap3_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb4_p VSS tap4_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb4_n VSS tap4_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb6_p VSS tap6_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb6_n VSS tap6_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb7_p VSS tap7_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb7_n VSS tap7_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb8_p VSS tap8_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb8_n VSS tap8_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb9_p VSS tap9_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb9_n VSS tap9_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb10_p VSS tap10_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb10_n VSS tap10_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb11_p VSS tap11_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb11_n VSS tap11_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb12_p VSS tap12_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb12_n VSS tap12_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb13_p VSS tap13_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb13_n VSS tap13_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb14_p VSS tap14_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb14_n VSS tap14_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb15_p VSS tap15_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb15_n VSS tap15_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rakto_core
