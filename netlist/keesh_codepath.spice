* Code register and decoder
.subckt keesh_codepath cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 ref load sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 stable vdd vss

* Clock the register and flag a settled code
* The register opens on the low phase of ref that load marks, about a bank pulse after stable
* has fallen, and stable rises again once the register's outputs have settled. A bank starts a
* capture only if stable was already high when its sense rose.
xckg ref load gck stable vdd vss keesh_ckgate
cw_gck gck vss 20f ; along the code register
cw_stable stable vss 30f ; 200 um to the three banks

* Decode the tap ahead of the register
xdec cb5 cb6 cb7 cb8 ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 n5 n6 n7 n8 r5 r6 r7 r8 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 vdd vss keesh_dec

* Register the selects, the fine bits and the tap bits for the enables
* Every output changes within one latch delay of gck, so the whole code moves at once.
xreg_s0 ds0 gck sd0 vdd vss keesh_codelatch
xreg_s1 ds1 gck sd1 vdd vss keesh_codelatch
xreg_s2 ds2 gck sd2 vdd vss keesh_codelatch
xreg_s3 ds3 gck sd3 vdd vss keesh_codelatch
xreg_s4 ds4 gck sd4 vdd vss keesh_codelatch
xreg_s5 ds5 gck sd5 vdd vss keesh_codelatch
xreg_s6 ds6 gck sd6 vdd vss keesh_codelatch
xreg_s7 ds7 gck sd7 vdd vss keesh_codelatch
xreg_s8 ds8 gck sd8 vdd vss keesh_codelatch
xreg_s9 ds9 gck sd9 vdd vss keesh_codelatch
xreg_s10 ds10 gck sd10 vdd vss keesh_codelatch
xreg_s11 ds11 gck sd11 vdd vss keesh_codelatch
xreg_s12 ds12 gck sd12 vdd vss keesh_codelatch
xreg_s13 ds13 gck sd13 vdd vss keesh_codelatch
xreg_s14 ds14 gck sd14 vdd vss keesh_codelatch
xreg_s15 ds15 gck sd15 vdd vss keesh_codelatch
xreg_f0 cb0 gck fd0 vdd vss keesh_codelatch
xreg_f1 cb1 gck fd1 vdd vss keesh_codelatch
xreg_f2 cb2 gck fd2 vdd vss keesh_codelatch
xreg_f3 cb3 gck fd3 vdd vss keesh_codelatch
xreg_f4 cb4 gck fd4 vdd vss keesh_codelatch
xreg_t5 n5 gck r5 vdd vss keesh_codelatch
xreg_t6 n6 gck r6 vdd vss keesh_codelatch
xreg_t7 n7 gck r7 vdd vss keesh_codelatch
xreg_t8 n8 gck r8 vdd vss keesh_codelatch

* Add the routes to the three banks
cw_sd0 sd0 vss 30f ; 200 um to the banks
cw_sd1 sd1 vss 30f
cw_sd2 sd2 vss 30f
cw_sd3 sd3 vss 30f
cw_sd4 sd4 vss 30f
cw_sd5 sd5 vss 30f
cw_sd6 sd6 vss 30f
cw_sd7 sd7 vss 30f
cw_sd8 sd8 vss 30f
cw_sd9 sd9 vss 30f
cw_sd10 sd10 vss 30f
cw_sd11 sd11 vss 30f
cw_sd12 sd12 vss 30f
cw_sd13 sd13 vss 30f
cw_sd14 sd14 vss 30f
cw_sd15 sd15 vss 30f
cw_fd0 fd0 vss 30f
cw_fd1 fd1 vss 30f
cw_fd2 fd2 vss 30f
cw_fd3 fd3 vss 30f
cw_fd4 fd4 vss 30f
.ends keesh_codepath
