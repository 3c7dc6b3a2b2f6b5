* One-hot code decoder
.subckt keesh_dec c0 c1 c2 c3 c4 c5 c6 c7 c8 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 f0 f1 f2 f3 f4 vdd vss

* Invert the tap bits
* c0..c8 carry the code inverted, as the code register holds it.
xpc5 c5b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; twice the nfet for even edges
xnc5 c5b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; drives two nand inputs
xpc6 c6b c6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; twice the nfet for even edges
xnc6 c6b c6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; drives two nand inputs
xpc7 c7b c7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; twice the nfet for even edges
xnc7 c7b c7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; drives two nand inputs
xpc8 c8b c8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; twice the nfet for even edges
xnc8 c8b c8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; drives two nand inputs

* Predecode c6:c5, active low
xplo0a lo0 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives four nor inputs
xplo0b lo0 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other pfet
xnlo0a lo0 c5 lo0_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; nfet pair in series
xnlo0b lo0_mid c6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other nfet
xplo1a lo1 c5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives four nor inputs
xplo1b lo1 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other pfet
xnlo1a lo1 c5b lo1_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; nfet pair in series
xnlo1b lo1_mid c6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other nfet
xplo2a lo2 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives four nor inputs
xplo2b lo2 c6b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other pfet
xnlo2a lo2 c5 lo2_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; nfet pair in series
xnlo2b lo2_mid c6b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other nfet
xplo3a lo3 c5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives four nor inputs
xplo3b lo3 c6b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other pfet
xnlo3a lo3 c5b lo3_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; nfet pair in series
xnlo3b lo3_mid c6b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other nfet

* Predecode c8:c7, active low
xphi0a hi0 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives four nor inputs
xphi0b hi0 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other pfet
xnhi0a hi0 c7 hi0_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; nfet pair in series
xnhi0b hi0_mid c8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other nfet
xphi1a hi1 c7b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives four nor inputs
xphi1b hi1 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other pfet
xnhi1a hi1 c7b hi1_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; nfet pair in series
xnhi1b hi1_mid c8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other nfet
xphi2a hi2 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives four nor inputs
xphi2b hi2 c8b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other pfet
xnhi2a hi2 c7 hi2_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; nfet pair in series
xnhi2b hi2_mid c8b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other nfet
xphi3a hi3 c7b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives four nor inputs
xphi3b hi3 c8b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other pfet
xnhi3a hi3 c7b hi3_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; nfet pair in series
xnhi3b hi3_mid c8b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; equal to the other nfet

* Decode the taps
xps0a s0_mid lo0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps0b s0 hi0 s0_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns0a s0 lo0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns0b s0 hi0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps1a s1_mid lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps1b s1 hi0 s1_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns1a s1 lo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns1b s1 hi0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps2a s2_mid lo2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps2b s2 hi0 s2_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns2a s2 lo2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns2b s2 hi0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps3a s3_mid lo3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps3b s3 hi0 s3_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns3a s3 lo3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns3b s3 hi0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps4a s4_mid lo0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps4b s4 hi1 s4_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns4a s4 lo0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns4b s4 hi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps5a s5_mid lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps5b s5 hi1 s5_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns5a s5 lo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns5b s5 hi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps6a s6_mid lo2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps6b s6 hi1 s6_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns6a s6 lo2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns6b s6 hi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps7a s7_mid lo3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps7b s7 hi1 s7_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns7a s7 lo3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns7b s7 hi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps8a s8_mid lo0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps8b s8 hi2 s8_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns8a s8 lo0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns8b s8 hi2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps9a s9_mid lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps9b s9 hi2 s9_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns9a s9 lo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns9b s9 hi2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps10a s10_mid lo2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps10b s10 hi2 s10_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns10a s10 lo2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns10b s10 hi2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps11a s11_mid lo3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps11b s11 hi2 s11_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns11a s11 lo3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns11b s11 hi2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps12a s12_mid lo0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps12b s12 hi3 s12_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns12a s12 lo0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns12b s12 hi3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps13a s13_mid lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps13b s13 hi3 s13_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns13a s13 lo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns13b s13 hi3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps14a s14_mid lo2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps14b s14 hi3 s14_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns14a s14 lo2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns14b s14 hi3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet
xps15a s15_mid lo3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; three rtff inputs over 200 um, pfet pair in series
xps15b s15 hi3 s15_mid vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; equal to the other pfet
xns15a s15 lo3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; single nfet on the falling edge
xns15b s15 hi3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the other nfet

* Restore the fine bits
xpf0 f0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; twice the nfet for even edges
xnf0 f0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three rtff inputs over 200 um
xpf1 f1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; twice the nfet for even edges
xnf1 f1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three rtff inputs over 200 um
xpf2 f2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; twice the nfet for even edges
xnf2 f2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three rtff inputs over 200 um
xpf3 f3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; twice the nfet for even edges
xnf3 f3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three rtff inputs over 200 um
xpf4 f4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; twice the nfet for even edges
xnf4 f4 c4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; three rtff inputs over 200 um

* Add the routes to the three banks
cw_s0 s0 vss 30f ; 200 um to the banks
cw_s1 s1 vss 30f ; 200 um to the banks
cw_s2 s2 vss 30f ; 200 um to the banks
cw_s3 s3 vss 30f ; 200 um to the banks
cw_s4 s4 vss 30f ; 200 um to the banks
cw_s5 s5 vss 30f ; 200 um to the banks
cw_s6 s6 vss 30f ; 200 um to the banks
cw_s7 s7 vss 30f ; 200 um to the banks
cw_s8 s8 vss 30f ; 200 um to the banks
cw_s9 s9 vss 30f ; 200 um to the banks
cw_s10 s10 vss 30f ; 200 um to the banks
cw_s11 s11 vss 30f ; 200 um to the banks
cw_s12 s12 vss 30f ; 200 um to the banks
cw_s13 s13 vss 30f ; 200 um to the banks
cw_s14 s14 vss 30f ; 200 um to the banks
cw_s15 s15 vss 30f ; 200 um to the banks
cw_f0 f0 vss 30f ; 200 um to the banks
cw_f1 f1 vss 30f ; 200 um to the banks
cw_f2 f2 vss 30f ; 200 um to the banks
cw_f3 f3 vss 30f ; 200 um to the banks
cw_f4 f4 vss 30f ; 200 um to the banks

.ends
