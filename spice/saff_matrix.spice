* sampling matrix of sense-amplifier flip-flops
.subckt saff_matrix YT0 YT1 YT2 YT3 YT4 YT5 YT6 YT7 YT8
+ XT0 XT1 XT2 XT3 XT4 XT5 XT6 XT7 XT8
+ XTB0 XTB1 XTB2 XTB3 XTB4 XTB5 XTB6 XTB7 XTB8
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26
+ Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53
+ Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63 Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 Q72 Q73 Q74 Q75 Q76 Q77 Q78 Q79 Q80
+ VDDA VSSA

* tap lines
* Each line runs past nine cells at an 8 um pitch (72 um) and about 50 um from its tap buffer,
* so about 120 um of metal 2 at 0.12 fF/um. The cell inputs are in the cells.
CwXT0 XT0 VSSA 15f
CwXT1 XT1 VSSA 15f
CwXT2 XT2 VSSA 15f
CwXT3 XT3 VSSA 15f
CwXT4 XT4 VSSA 15f
CwXT5 XT5 VSSA 15f
CwXT6 XT6 VSSA 15f
CwXT7 XT7 VSSA 15f
CwXT8 XT8 VSSA 15f
CwXTB0 XTB0 VSSA 15f
CwXTB1 XTB1 VSSA 15f
CwXTB2 XTB2 VSSA 15f
CwXTB3 XTB3 VSSA 15f
CwXTB4 XTB4 VSSA 15f
CwXTB5 XTB5 VSSA 15f
CwXTB6 XTB6 VSSA 15f
CwXTB7 XTB7 VSSA 15f
CwXTB8 XTB8 VSSA 15f
CwYT0 YT0 VSSA 15f
CwYT1 YT1 VSSA 15f
CwYT2 YT2 VSSA 15f
CwYT3 YT3 VSSA 15f
CwYT4 YT4 VSSA 15f
CwYT5 YT5 VSSA 15f
CwYT6 YT6 VSSA 15f
CwYT7 YT7 VSSA 15f
CwYT8 YT8 VSSA 15f

* row 0, clocked by Y tap 0
Xr0c0 YT0 XT0 XTB0 Q0 VDDA VSSA saff
Xr0c1 YT0 XT1 XTB1 Q1 VDDA VSSA saff
Xr0c2 YT0 XT2 XTB2 Q2 VDDA VSSA saff
Xr0c3 YT0 XT3 XTB3 Q3 VDDA VSSA saff
Xr0c4 YT0 XT4 XTB4 Q4 VDDA VSSA saff
Xr0c5 YT0 XT5 XTB5 Q5 VDDA VSSA saff
Xr0c6 YT0 XT6 XTB6 Q6 VDDA VSSA saff
Xr0c7 YT0 XT7 XTB7 Q7 VDDA VSSA saff
Xr0c8 YT0 XT8 XTB8 Q8 VDDA VSSA saff

* row 1, clocked by Y tap 1
Xr1c0 YT1 XT0 XTB0 Q9 VDDA VSSA saff
Xr1c1 YT1 XT1 XTB1 Q10 VDDA VSSA saff
Xr1c2 YT1 XT2 XTB2 Q11 VDDA VSSA saff
Xr1c3 YT1 XT3 XTB3 Q12 VDDA VSSA saff
Xr1c4 YT1 XT4 XTB4 Q13 VDDA VSSA saff
Xr1c5 YT1 XT5 XTB5 Q14 VDDA VSSA saff
Xr1c6 YT1 XT6 XTB6 Q15 VDDA VSSA saff
Xr1c7 YT1 XT7 XTB7 Q16 VDDA VSSA saff
Xr1c8 YT1 XT8 XTB8 Q17 VDDA VSSA saff

* row 2, clocked by Y tap 2
Xr2c0 YT2 XT0 XTB0 Q18 VDDA VSSA saff
Xr2c1 YT2 XT1 XTB1 Q19 VDDA VSSA saff
Xr2c2 YT2 XT2 XTB2 Q20 VDDA VSSA saff
Xr2c3 YT2 XT3 XTB3 Q21 VDDA VSSA saff
Xr2c4 YT2 XT4 XTB4 Q22 VDDA VSSA saff
Xr2c5 YT2 XT5 XTB5 Q23 VDDA VSSA saff
Xr2c6 YT2 XT6 XTB6 Q24 VDDA VSSA saff
Xr2c7 YT2 XT7 XTB7 Q25 VDDA VSSA saff
Xr2c8 YT2 XT8 XTB8 Q26 VDDA VSSA saff

* row 3, clocked by Y tap 3
Xr3c0 YT3 XT0 XTB0 Q27 VDDA VSSA saff
Xr3c1 YT3 XT1 XTB1 Q28 VDDA VSSA saff
Xr3c2 YT3 XT2 XTB2 Q29 VDDA VSSA saff
Xr3c3 YT3 XT3 XTB3 Q30 VDDA VSSA saff
Xr3c4 YT3 XT4 XTB4 Q31 VDDA VSSA saff
Xr3c5 YT3 XT5 XTB5 Q32 VDDA VSSA saff
Xr3c6 YT3 XT6 XTB6 Q33 VDDA VSSA saff
Xr3c7 YT3 XT7 XTB7 Q34 VDDA VSSA saff
Xr3c8 YT3 XT8 XTB8 Q35 VDDA VSSA saff

* row 4, clocked by Y tap 4
Xr4c0 YT4 XT0 XTB0 Q36 VDDA VSSA saff
Xr4c1 YT4 XT1 XTB1 Q37 VDDA VSSA saff
Xr4c2 YT4 XT2 XTB2 Q38 VDDA VSSA saff
Xr4c3 YT4 XT3 XTB3 Q39 VDDA VSSA saff
Xr4c4 YT4 XT4 XTB4 Q40 VDDA VSSA saff
Xr4c5 YT4 XT5 XTB5 Q41 VDDA VSSA saff
Xr4c6 YT4 XT6 XTB6 Q42 VDDA VSSA saff
Xr4c7 YT4 XT7 XTB7 Q43 VDDA VSSA saff
Xr4c8 YT4 XT8 XTB8 Q44 VDDA VSSA saff

* row 5, clocked by Y tap 5
Xr5c0 YT5 XT0 XTB0 Q45 VDDA VSSA saff
Xr5c1 YT5 XT1 XTB1 Q46 VDDA VSSA saff
Xr5c2 YT5 XT2 XTB2 Q47 VDDA VSSA saff
Xr5c3 YT5 XT3 XTB3 Q48 VDDA VSSA saff
Xr5c4 YT5 XT4 XTB4 Q49 VDDA VSSA saff
Xr5c5 YT5 XT5 XTB5 Q50 VDDA VSSA saff
Xr5c6 YT5 XT6 XTB6 Q51 VDDA VSSA saff
Xr5c7 YT5 XT7 XTB7 Q52 VDDA VSSA saff
Xr5c8 YT5 XT8 XTB8 Q53 VDDA VSSA saff

* row 6, clocked by Y tap 6
Xr6c0 YT6 XT0 XTB0 Q54 VDDA VSSA saff
Xr6c1 YT6 XT1 XTB1 Q55 VDDA VSSA saff
Xr6c2 YT6 XT2 XTB2 Q56 VDDA VSSA saff
Xr6c3 YT6 XT3 XTB3 Q57 VDDA VSSA saff
Xr6c4 YT6 XT4 XTB4 Q58 VDDA VSSA saff
Xr6c5 YT6 XT5 XTB5 Q59 VDDA VSSA saff
Xr6c6 YT6 XT6 XTB6 Q60 VDDA VSSA saff
Xr6c7 YT6 XT7 XTB7 Q61 VDDA VSSA saff
Xr6c8 YT6 XT8 XTB8 Q62 VDDA VSSA saff

* row 7, clocked by Y tap 7
Xr7c0 YT7 XT0 XTB0 Q63 VDDA VSSA saff
Xr7c1 YT7 XT1 XTB1 Q64 VDDA VSSA saff
Xr7c2 YT7 XT2 XTB2 Q65 VDDA VSSA saff
Xr7c3 YT7 XT3 XTB3 Q66 VDDA VSSA saff
Xr7c4 YT7 XT4 XTB4 Q67 VDDA VSSA saff
Xr7c5 YT7 XT5 XTB5 Q68 VDDA VSSA saff
Xr7c6 YT7 XT6 XTB6 Q69 VDDA VSSA saff
Xr7c7 YT7 XT7 XTB7 Q70 VDDA VSSA saff
Xr7c8 YT7 XT8 XTB8 Q71 VDDA VSSA saff

* row 8, clocked by Y tap 8
Xr8c0 YT8 XT0 XTB0 Q72 VDDA VSSA saff
Xr8c1 YT8 XT1 XTB1 Q73 VDDA VSSA saff
Xr8c2 YT8 XT2 XTB2 Q74 VDDA VSSA saff
Xr8c3 YT8 XT3 XTB3 Q75 VDDA VSSA saff
Xr8c4 YT8 XT4 XTB4 Q76 VDDA VSSA saff
Xr8c5 YT8 XT5 XTB5 Q77 VDDA VSSA saff
Xr8c6 YT8 XT6 XTB6 Q78 VDDA VSSA saff
Xr8c7 YT8 XT7 XTB7 Q79 VDDA VSSA saff
Xr8c8 YT8 XT8 XTB8 Q80 VDDA VSSA saff

.ends saff_matrix
