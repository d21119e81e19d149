* converter core, analog blocks
.subckt tdc_core START STOP CLK RSTB VCTRL
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26
+ Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53
+ Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63 Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 Q72 Q73 Q74 Q75 Q76 Q77 Q78 Q79 Q80
+ XT0 XT1 XT2 XT3 XT4 XT5 XT6 XT7 XT8 
+ YT0 YT1 YT2 YT3 YT4 YT5 YT6 YT7 YT8 
+ SIGN DONE VDDA VSSA

* edge order and gate drivers
xorder START STOP CLK DONE reqx reqy SIGN VDDA VSSA edge_order
xdriver reqx reqy CLK RSTB ytn0 ytn1 ytn2 ytn3 ytn4 ytn5 ytn6 ytn7 ytn8 enx enxb eny enyb DONE VDDA VSSA gate_driver
Cwreqx reqx VSSA 4f $ detector to driver, about 20 um
Cwreqy reqy VSSA 4f $ detector to driver, about 20 um
Cwenx enx VSSA 10f $ driver to ring X gates, about 60 um
Cwenxb enxb VSSA 10f
Cweny eny VSSA 10f $ driver to ring Y gates, about 60 um
Cwenyb enyb VSSA 10f
Cwdone DONE VSSA 8f $ to the detector, and out to the logic

* ring pair
xrings enx enxb eny enyb RSTB VCTRL xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 
+ yn0 yn1 yn2 yn3 yn4 yn5 yn6 yn7 yn8  VDDA VSSA gro_pair

* tap buffer hold
xhold DONE RSTB holdx holdxb holdy holdyb VDDA VSSA tap_hold
Cwholdx holdx VSSA 15f $ along the nine tap buffers of a ring, about 125 um
Cwholdxb holdxb VSSA 15f
Cwholdy holdy VSSA 15f
Cwholdyb holdyb VSSA 15f

* tap buffers and complement stages, ring X
xbufx0 xn0 holdx holdxb XT0 xtn0 VDDA VSSA tap_buffer
xcompx0 xtn0 xtb0 VDDA VSSA tap_complement
xbufx1 xn1 holdx holdxb XT1 xtn1 VDDA VSSA tap_buffer
xcompx1 xtn1 xtb1 VDDA VSSA tap_complement
xbufx2 xn2 holdx holdxb XT2 xtn2 VDDA VSSA tap_buffer
xcompx2 xtn2 xtb2 VDDA VSSA tap_complement
xbufx3 xn3 holdx holdxb XT3 xtn3 VDDA VSSA tap_buffer
xcompx3 xtn3 xtb3 VDDA VSSA tap_complement
xbufx4 xn4 holdx holdxb XT4 xtn4 VDDA VSSA tap_buffer
xcompx4 xtn4 xtb4 VDDA VSSA tap_complement
xbufx5 xn5 holdx holdxb XT5 xtn5 VDDA VSSA tap_buffer
xcompx5 xtn5 xtb5 VDDA VSSA tap_complement
xbufx6 xn6 holdx holdxb XT6 xtn6 VDDA VSSA tap_buffer
xcompx6 xtn6 xtb6 VDDA VSSA tap_complement
xbufx7 xn7 holdx holdxb XT7 xtn7 VDDA VSSA tap_buffer
xcompx7 xtn7 xtb7 VDDA VSSA tap_complement
xbufx8 xn8 holdx holdxb XT8 xtn8 VDDA VSSA tap_buffer
xcompx8 xtn8 xtb8 VDDA VSSA tap_complement

* tap buffers, ring Y, clocks of the matrix rows with no complement
xbufy0 yn0 holdy holdyb YT0 ytn0 VDDA VSSA tap_buffer
xbufy1 yn1 holdy holdyb YT1 ytn1 VDDA VSSA tap_buffer
xbufy2 yn2 holdy holdyb YT2 ytn2 VDDA VSSA tap_buffer
xbufy3 yn3 holdy holdyb YT3 ytn3 VDDA VSSA tap_buffer
xbufy4 yn4 holdy holdyb YT4 ytn4 VDDA VSSA tap_buffer
xbufy5 yn5 holdy holdyb YT5 ytn5 VDDA VSSA tap_buffer
xbufy6 yn6 holdy holdyb YT6 ytn6 VDDA VSSA tap_buffer
xbufy7 yn7 holdy holdyb YT7 ytn7 VDDA VSSA tap_buffer
xbufy8 yn8 holdy holdyb YT8 ytn8 VDDA VSSA tap_buffer

* sampling matrix
xmatrix YT0 YT1 YT2 YT3 YT4 YT5 YT6 YT7 YT8 
+ XT0 XT1 XT2 XT3 XT4 XT5 XT6 XT7 XT8 
+ xtb0 xtb1 xtb2 xtb3 xtb4 xtb5 xtb6 xtb7 xtb8 
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26
+ Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53
+ Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63 Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 Q72 Q73 Q74 Q75 Q76 Q77 Q78 Q79 Q80
+ VDDA VSSA saff_matrix
.ends tdc_core
