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
xdriver reqx reqy CLK RSTB enx enxb eny enyb DONE VDDA VSSA gate_driver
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

* tap buffers, ring X
xbufx0 xn0 XT0 xtb0 VDDA VSSA tap_buffer
xbufx1 xn1 XT1 xtb1 VDDA VSSA tap_buffer
xbufx2 xn2 XT2 xtb2 VDDA VSSA tap_buffer
xbufx3 xn3 XT3 xtb3 VDDA VSSA tap_buffer
xbufx4 xn4 XT4 xtb4 VDDA VSSA tap_buffer
xbufx5 xn5 XT5 xtb5 VDDA VSSA tap_buffer
xbufx6 xn6 XT6 xtb6 VDDA VSSA tap_buffer
xbufx7 xn7 XT7 xtb7 VDDA VSSA tap_buffer
xbufx8 xn8 XT8 xtb8 VDDA VSSA tap_buffer

* tap buffers, ring Y
xbufy0 yn0 YT0 ytb0 VDDA VSSA tap_buffer
xbufy1 yn1 YT1 ytb1 VDDA VSSA tap_buffer
xbufy2 yn2 YT2 ytb2 VDDA VSSA tap_buffer
xbufy3 yn3 YT3 ytb3 VDDA VSSA tap_buffer
xbufy4 yn4 YT4 ytb4 VDDA VSSA tap_buffer
xbufy5 yn5 YT5 ytb5 VDDA VSSA tap_buffer
xbufy6 yn6 YT6 ytb6 VDDA VSSA tap_buffer
xbufy7 yn7 YT7 ytb7 VDDA VSSA tap_buffer
xbufy8 yn8 YT8 ytb8 VDDA VSSA tap_buffer

* Y complement lines, loaded like the X complement lines (nine SAFF DB gates and the wire)
XMdummy0 VSSA ytb0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 ad=6.26 as=6.26 pd=44 ps=44 $ nine DB gates of 1.26 and 1.14 um
XMdummy1 VSSA ytb1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 ad=6.26 as=6.26 pd=44 ps=44
XMdummy2 VSSA ytb2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 ad=6.26 as=6.26 pd=44 ps=44
XMdummy3 VSSA ytb3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 ad=6.26 as=6.26 pd=44 ps=44
XMdummy4 VSSA ytb4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 ad=6.26 as=6.26 pd=44 ps=44
XMdummy5 VSSA ytb5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 ad=6.26 as=6.26 pd=44 ps=44
XMdummy6 VSSA ytb6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 ad=6.26 as=6.26 pd=44 ps=44
XMdummy7 VSSA ytb7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 ad=6.26 as=6.26 pd=44 ps=44
XMdummy8 VSSA ytb8 VSSA VSSA sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 ad=6.26 as=6.26 pd=44 ps=44
Cwytb0 ytb0 VSSA 15f $ as a matrix tap line
Cwytb1 ytb1 VSSA 15f
Cwytb2 ytb2 VSSA 15f
Cwytb3 ytb3 VSSA 15f
Cwytb4 ytb4 VSSA 15f
Cwytb5 ytb5 VSSA 15f
Cwytb6 ytb6 VSSA 15f
Cwytb7 ytb7 VSSA 15f
Cwytb8 ytb8 VSSA 15f

* sampling matrix
xmatrix YT0 YT1 YT2 YT3 YT4 YT5 YT6 YT7 YT8 
+ XT0 XT1 XT2 XT3 XT4 XT5 XT6 XT7 XT8 
+ xtb0 xtb1 xtb2 xtb3 xtb4 xtb5 xtb6 xtb7 xtb8 
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26
+ Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53
+ Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63 Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 Q72 Q73 Q74 Q75 Q76 Q77 Q78 Q79 Q80
+ VDDA VSSA saff_matrix
.ends tdc_core
