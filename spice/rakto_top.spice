* RAKTO top level

.subckt rakto_top REF HIT EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 VPWR VSS

* REF input and delay line
xrefin REF refp refn VPWR VSS rakto_refin
xcore refp refn vctrl vbn VPWR VSS tap0_p tap0_n tap5_p tap5_n tap16_p tap16_n ph0_p ph0_n ph1_p
+ ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n ph9_p
+ ph9_n ph10_p ph10_n ph11_p ph11_n ph12_p ph12_n ph13_p ph13_n ph14_p ph14_n ph15_p ph15_n ph16_p
+ ph16_n ph17_p ph17_n ph18_p ph18_n ph19_p ph19_n ph20_p ph20_n ph21_p ph21_n ph22_p ph22_n ph23_p
+ ph23_n ph24_p ph24_n ph25_p ph25_n ph26_p ph26_n ph27_p ph27_n ph28_p ph28_n ph29_p ph29_n ph30_p
+ ph30_n ph31_p ph31_n dm2_p dm2_n dm1_p dm1_n d32_p d32_n d33_p d33_n rakto_core

* feedback buffers: the REF side takes the complement of TRIM, so each code moves the two
* buffers opposite ways and the trim spans twice the range of one buffer. The wrong-period
* tap sits at mid code with its inputs crossed.
xtrimn0 TRIM0 VSS VSS VPWR VPWR trimn0 sky130_fd_sc_hd__inv_1
xtrimn1 TRIM1 VSS VSS VPWR VPWR trimn1 sky130_fd_sc_hd__inv_1
xtrimn2 TRIM2 VSS VSS VPWR VPWR trimn2 sky130_fd_sc_hd__inv_1
xtrimn3 TRIM3 VSS VSS VPWR VPWR trimn3 sky130_fd_sc_hd__inv_1
xtrimn4 TRIM4 VSS VSS VPWR VPWR trimn4 sky130_fd_sc_hd__inv_1
xfbref tap0_p tap0_n trimn0 trimn1 trimn2 trimn3 trimn4 ref_clk VPWR VSS rakto_fbbuf
xfbtap5 tap5_n tap5_p VSS VSS VSS VSS VPWR tap5n_clk VPWR VSS rakto_fbbuf
xfbline tap16_p tap16_n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 fb_clk VPWR VSS rakto_fbbuf

* phase detector, charge pump and bias
xpfd ref_clk fb_clk lf_rst up upb dn dnb VPWR VSS rakto_pfd
xcp up upb dn dnb lf_rst EN icp vfloor vctrl VPWR VSS rakto_cp
* The replica tail gate vbr joins vbn here, which closes the bias loop outside the cell.
xbias EN vctrl vbn vbn vfloor icp bias_ready VPWR VSS rakto_bias
xctrl REF EN bias_ready ref_clk tap5n_clk lf_rst VPWR VSS rakto_ctrl

* capture array
xcapture HIT EN ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n
+ ph7_p ph7_n ph8_p ph8_n ph9_p ph9_n ph10_p ph10_n ph11_p ph11_n ph12_p ph12_n ph13_p ph13_n ph14_p
+ ph14_n ph15_p ph15_n ph16_p ph16_n ph17_p ph17_n ph18_p ph18_n ph19_p ph19_n ph20_p ph20_n ph21_p
+ ph21_n ph22_p ph22_n ph23_p ph23_n ph24_p ph24_n ph25_p ph25_n ph26_p ph26_n ph27_p ph27_n ph28_p
+ ph28_n ph29_p ph29_n ph30_p ph30_n ph31_p ph31_n dm2_p dm2_n dm1_p dm1_n d32_p d32_n d33_p d33_n
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26
+ Q27 Q28 Q29 Q30 Q31 hit_late VPWR VSS rakto_capture

* estimated wire loads, 0.15 fF/um of metal
* Taps 0 and 16 reach the PFD over equal 150 um routes.
cw_ref_clk ref_clk VSS 22f
cw_fb_clk fb_clk VSS 22f
cw_tap5n_clk tap5n_clk VSS 15f
cw_vctrl vctrl VSS 30f
cw_vbn vbn VSS 30f
cw_up up VSS 3f
cw_upb upb VSS 3f
cw_dn dn VSS 3f
cw_dnb dnb VSS 3f
cw_lf_rst lf_rst VSS 15f
cw_bias_ready bias_ready VSS 10f
cw_vfloor vfloor VSS 10f
cw_icp icp VSS 10f
cw_ref REF VSS 15f
cw_en EN VSS 20f
cw_hit_late hit_late VSS 10f

.ends rakto_top
