* Code register and decoder
.subckt keesh_codepath cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 ref load sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 vdd vss
* The register loads on the low phase of ref that load marks, and holds the code inverted,
* which is what the decoder takes.
xckg ref load gck vdd vss keesh_ckgate
cw_gck gck vss 20f ; along the code register
xcin0 cb0 cn0 vdd vss keesh_inv
xcin1 cb1 cn1 vdd vss keesh_inv
xcin2 cb2 cn2 vdd vss keesh_inv
xcin3 cb3 cn3 vdd vss keesh_inv
xcin4 cb4 cn4 vdd vss keesh_inv
xcin5 cb5 cn5 vdd vss keesh_inv
xcin6 cb6 cn6 vdd vss keesh_inv
xcin7 cb7 cn7 vdd vss keesh_inv
xcin8 cb8 cn8 vdd vss keesh_inv
xcreg0 cn0 gck creg0 vdd vss keesh_rtff
xcreg1 cn1 gck creg1 vdd vss keesh_rtff
xcreg2 cn2 gck creg2 vdd vss keesh_rtff
xcreg3 cn3 gck creg3 vdd vss keesh_rtff
xcreg4 cn4 gck creg4 vdd vss keesh_rtff
xcreg5 cn5 gck creg5 vdd vss keesh_rtff
xcreg6 cn6 gck creg6 vdd vss keesh_rtff
xcreg7 cn7 gck creg7 vdd vss keesh_rtff
xcreg8 cn8 gck creg8 vdd vss keesh_rtff
xdec creg0 creg1 creg2 creg3 creg4 creg5 creg6 creg7 creg8 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 vdd vss keesh_dec
.ends keesh_codepath
