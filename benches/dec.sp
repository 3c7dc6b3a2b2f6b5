Keesh decoder bench
* Four tap codes in turn from the bench, then a jump down from tap 15 to tap 2. The decoder sits
* ahead of the code register, so r5..r8 are tied to n5..n8 here. Each window prints how many
* selects are high (1 expected), the selected tap, and how many cell enables are high (the tap,
* at most 15, expected).

vdd vdd 0 {vdd}
vc5 c5_src 0 pwl(0 {0} 2n {0} 2.06n {vdd} 4n {vdd} 4.06n {0} 6n {0} 6.06n {vdd} 8n {vdd} 8.06n {0})
rc5 c5_src c5 1k
vc6 c6_src 0 pwl(0 {0} 2n {0} 2.06n {0} 4n {0} 4.06n {vdd} 6n {vdd} 6.06n {vdd})
rc6 c6_src c6 1k
vc7 c7_src 0 pwl(0 {0} 2n {0} 2.06n {vdd} 4n {vdd} 4.06n {0} 6n {0} 6.06n {vdd} 8n {vdd} 8.06n {0})
rc7 c7_src c7 1k
vc8 c8_src 0 pwl(0 {0} 2n {0} 2.06n {0} 4n {0} 4.06n {vdd} 6n {vdd} 6.06n {vdd} 8n {vdd} 8.06n {0})
rc8 c8_src c8 1k

* Decoder, enables fed straight from its own inverted bits
xdec c5 c6 c7 c8 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 n5 n6 n7 n8 n5 n6 n7 n8
+ e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 vdd 0 keesh_dec

.option method=trap klu
.tran 5p 60n 0 20p

.meas tran w0s0 avg v(s0) from=1.5n to=1.9n
.meas tran w0s1 avg v(s1) from=1.5n to=1.9n
.meas tran w0s2 avg v(s2) from=1.5n to=1.9n
.meas tran w0s3 avg v(s3) from=1.5n to=1.9n
.meas tran w0s4 avg v(s4) from=1.5n to=1.9n
.meas tran w0s5 avg v(s5) from=1.5n to=1.9n
.meas tran w0s6 avg v(s6) from=1.5n to=1.9n
.meas tran w0s7 avg v(s7) from=1.5n to=1.9n
.meas tran w0s8 avg v(s8) from=1.5n to=1.9n
.meas tran w0s9 avg v(s9) from=1.5n to=1.9n
.meas tran w0s10 avg v(s10) from=1.5n to=1.9n
.meas tran w0s11 avg v(s11) from=1.5n to=1.9n
.meas tran w0s12 avg v(s12) from=1.5n to=1.9n
.meas tran w0s13 avg v(s13) from=1.5n to=1.9n
.meas tran w0s14 avg v(s14) from=1.5n to=1.9n
.meas tran w0s15 avg v(s15) from=1.5n to=1.9n
.meas tran w0e2 avg v(e2) from=1.5n to=1.9n
.meas tran w0e3 avg v(e3) from=1.5n to=1.9n
.meas tran w0e4 avg v(e4) from=1.5n to=1.9n
.meas tran w0e5 avg v(e5) from=1.5n to=1.9n
.meas tran w0e6 avg v(e6) from=1.5n to=1.9n
.meas tran w0e7 avg v(e7) from=1.5n to=1.9n
.meas tran w0e8 avg v(e8) from=1.5n to=1.9n
.meas tran w0e9 avg v(e9) from=1.5n to=1.9n
.meas tran w0e10 avg v(e10) from=1.5n to=1.9n
.meas tran w0e11 avg v(e11) from=1.5n to=1.9n
.meas tran w0e12 avg v(e12) from=1.5n to=1.9n
.meas tran w0e13 avg v(e13) from=1.5n to=1.9n
.meas tran w0e14 avg v(e14) from=1.5n to=1.9n
.meas tran w0e15 avg v(e15) from=1.5n to=1.9n
.meas tran w0e16 avg v(e16) from=1.5n to=1.9n
.meas tran selects_tap0 param='((w0s0 > vdd/2)+(w0s1 > vdd/2)+(w0s2 > vdd/2)+(w0s3 > vdd/2)+(w0s4 > vdd/2)+(w0s5 > vdd/2)+(w0s6 > vdd/2)+(w0s7 > vdd/2)+(w0s8 > vdd/2)+(w0s9 > vdd/2)+(w0s10 > vdd/2)+(w0s11 > vdd/2)+(w0s12 > vdd/2)+(w0s13 > vdd/2)+(w0s14 > vdd/2)+(w0s15 > vdd/2))'
.meas tran selected_tap0 param='(0*(w0s0 > vdd/2)+1*(w0s1 > vdd/2)+2*(w0s2 > vdd/2)+3*(w0s3 > vdd/2)+4*(w0s4 > vdd/2)+5*(w0s5 > vdd/2)+6*(w0s6 > vdd/2)+7*(w0s7 > vdd/2)+8*(w0s8 > vdd/2)+9*(w0s9 > vdd/2)+10*(w0s10 > vdd/2)+11*(w0s11 > vdd/2)+12*(w0s12 > vdd/2)+13*(w0s13 > vdd/2)+14*(w0s14 > vdd/2)+15*(w0s15 > vdd/2))'
.meas tran enables_tap0 param='((w0e2 > vdd/2)+(w0e3 > vdd/2)+(w0e4 > vdd/2)+(w0e5 > vdd/2)+(w0e6 > vdd/2)+(w0e7 > vdd/2)+(w0e8 > vdd/2)+(w0e9 > vdd/2)+(w0e10 > vdd/2)+(w0e11 > vdd/2)+(w0e12 > vdd/2)+(w0e13 > vdd/2)+(w0e14 > vdd/2)+(w0e15 > vdd/2)+(w0e16 > vdd/2))'
.meas tran w1s0 avg v(s0) from=3.5n to=3.9n
.meas tran w1s1 avg v(s1) from=3.5n to=3.9n
.meas tran w1s2 avg v(s2) from=3.5n to=3.9n
.meas tran w1s3 avg v(s3) from=3.5n to=3.9n
.meas tran w1s4 avg v(s4) from=3.5n to=3.9n
.meas tran w1s5 avg v(s5) from=3.5n to=3.9n
.meas tran w1s6 avg v(s6) from=3.5n to=3.9n
.meas tran w1s7 avg v(s7) from=3.5n to=3.9n
.meas tran w1s8 avg v(s8) from=3.5n to=3.9n
.meas tran w1s9 avg v(s9) from=3.5n to=3.9n
.meas tran w1s10 avg v(s10) from=3.5n to=3.9n
.meas tran w1s11 avg v(s11) from=3.5n to=3.9n
.meas tran w1s12 avg v(s12) from=3.5n to=3.9n
.meas tran w1s13 avg v(s13) from=3.5n to=3.9n
.meas tran w1s14 avg v(s14) from=3.5n to=3.9n
.meas tran w1s15 avg v(s15) from=3.5n to=3.9n
.meas tran w1e2 avg v(e2) from=3.5n to=3.9n
.meas tran w1e3 avg v(e3) from=3.5n to=3.9n
.meas tran w1e4 avg v(e4) from=3.5n to=3.9n
.meas tran w1e5 avg v(e5) from=3.5n to=3.9n
.meas tran w1e6 avg v(e6) from=3.5n to=3.9n
.meas tran w1e7 avg v(e7) from=3.5n to=3.9n
.meas tran w1e8 avg v(e8) from=3.5n to=3.9n
.meas tran w1e9 avg v(e9) from=3.5n to=3.9n
.meas tran w1e10 avg v(e10) from=3.5n to=3.9n
.meas tran w1e11 avg v(e11) from=3.5n to=3.9n
.meas tran w1e12 avg v(e12) from=3.5n to=3.9n
.meas tran w1e13 avg v(e13) from=3.5n to=3.9n
.meas tran w1e14 avg v(e14) from=3.5n to=3.9n
.meas tran w1e15 avg v(e15) from=3.5n to=3.9n
.meas tran w1e16 avg v(e16) from=3.5n to=3.9n
.meas tran selects_tap5 param='((w1s0 > vdd/2)+(w1s1 > vdd/2)+(w1s2 > vdd/2)+(w1s3 > vdd/2)+(w1s4 > vdd/2)+(w1s5 > vdd/2)+(w1s6 > vdd/2)+(w1s7 > vdd/2)+(w1s8 > vdd/2)+(w1s9 > vdd/2)+(w1s10 > vdd/2)+(w1s11 > vdd/2)+(w1s12 > vdd/2)+(w1s13 > vdd/2)+(w1s14 > vdd/2)+(w1s15 > vdd/2))'
.meas tran selected_tap5 param='(0*(w1s0 > vdd/2)+1*(w1s1 > vdd/2)+2*(w1s2 > vdd/2)+3*(w1s3 > vdd/2)+4*(w1s4 > vdd/2)+5*(w1s5 > vdd/2)+6*(w1s6 > vdd/2)+7*(w1s7 > vdd/2)+8*(w1s8 > vdd/2)+9*(w1s9 > vdd/2)+10*(w1s10 > vdd/2)+11*(w1s11 > vdd/2)+12*(w1s12 > vdd/2)+13*(w1s13 > vdd/2)+14*(w1s14 > vdd/2)+15*(w1s15 > vdd/2))'
.meas tran enables_tap5 param='((w1e2 > vdd/2)+(w1e3 > vdd/2)+(w1e4 > vdd/2)+(w1e5 > vdd/2)+(w1e6 > vdd/2)+(w1e7 > vdd/2)+(w1e8 > vdd/2)+(w1e9 > vdd/2)+(w1e10 > vdd/2)+(w1e11 > vdd/2)+(w1e12 > vdd/2)+(w1e13 > vdd/2)+(w1e14 > vdd/2)+(w1e15 > vdd/2)+(w1e16 > vdd/2))'
.meas tran w2s0 avg v(s0) from=5.5n to=5.9n
.meas tran w2s1 avg v(s1) from=5.5n to=5.9n
.meas tran w2s2 avg v(s2) from=5.5n to=5.9n
.meas tran w2s3 avg v(s3) from=5.5n to=5.9n
.meas tran w2s4 avg v(s4) from=5.5n to=5.9n
.meas tran w2s5 avg v(s5) from=5.5n to=5.9n
.meas tran w2s6 avg v(s6) from=5.5n to=5.9n
.meas tran w2s7 avg v(s7) from=5.5n to=5.9n
.meas tran w2s8 avg v(s8) from=5.5n to=5.9n
.meas tran w2s9 avg v(s9) from=5.5n to=5.9n
.meas tran w2s10 avg v(s10) from=5.5n to=5.9n
.meas tran w2s11 avg v(s11) from=5.5n to=5.9n
.meas tran w2s12 avg v(s12) from=5.5n to=5.9n
.meas tran w2s13 avg v(s13) from=5.5n to=5.9n
.meas tran w2s14 avg v(s14) from=5.5n to=5.9n
.meas tran w2s15 avg v(s15) from=5.5n to=5.9n
.meas tran w2e2 avg v(e2) from=5.5n to=5.9n
.meas tran w2e3 avg v(e3) from=5.5n to=5.9n
.meas tran w2e4 avg v(e4) from=5.5n to=5.9n
.meas tran w2e5 avg v(e5) from=5.5n to=5.9n
.meas tran w2e6 avg v(e6) from=5.5n to=5.9n
.meas tran w2e7 avg v(e7) from=5.5n to=5.9n
.meas tran w2e8 avg v(e8) from=5.5n to=5.9n
.meas tran w2e9 avg v(e9) from=5.5n to=5.9n
.meas tran w2e10 avg v(e10) from=5.5n to=5.9n
.meas tran w2e11 avg v(e11) from=5.5n to=5.9n
.meas tran w2e12 avg v(e12) from=5.5n to=5.9n
.meas tran w2e13 avg v(e13) from=5.5n to=5.9n
.meas tran w2e14 avg v(e14) from=5.5n to=5.9n
.meas tran w2e15 avg v(e15) from=5.5n to=5.9n
.meas tran w2e16 avg v(e16) from=5.5n to=5.9n
.meas tran selects_tap10 param='((w2s0 > vdd/2)+(w2s1 > vdd/2)+(w2s2 > vdd/2)+(w2s3 > vdd/2)+(w2s4 > vdd/2)+(w2s5 > vdd/2)+(w2s6 > vdd/2)+(w2s7 > vdd/2)+(w2s8 > vdd/2)+(w2s9 > vdd/2)+(w2s10 > vdd/2)+(w2s11 > vdd/2)+(w2s12 > vdd/2)+(w2s13 > vdd/2)+(w2s14 > vdd/2)+(w2s15 > vdd/2))'
.meas tran selected_tap10 param='(0*(w2s0 > vdd/2)+1*(w2s1 > vdd/2)+2*(w2s2 > vdd/2)+3*(w2s3 > vdd/2)+4*(w2s4 > vdd/2)+5*(w2s5 > vdd/2)+6*(w2s6 > vdd/2)+7*(w2s7 > vdd/2)+8*(w2s8 > vdd/2)+9*(w2s9 > vdd/2)+10*(w2s10 > vdd/2)+11*(w2s11 > vdd/2)+12*(w2s12 > vdd/2)+13*(w2s13 > vdd/2)+14*(w2s14 > vdd/2)+15*(w2s15 > vdd/2))'
.meas tran enables_tap10 param='((w2e2 > vdd/2)+(w2e3 > vdd/2)+(w2e4 > vdd/2)+(w2e5 > vdd/2)+(w2e6 > vdd/2)+(w2e7 > vdd/2)+(w2e8 > vdd/2)+(w2e9 > vdd/2)+(w2e10 > vdd/2)+(w2e11 > vdd/2)+(w2e12 > vdd/2)+(w2e13 > vdd/2)+(w2e14 > vdd/2)+(w2e15 > vdd/2)+(w2e16 > vdd/2))'
.meas tran w3s0 avg v(s0) from=7.5n to=7.9n
.meas tran w3s1 avg v(s1) from=7.5n to=7.9n
.meas tran w3s2 avg v(s2) from=7.5n to=7.9n
.meas tran w3s3 avg v(s3) from=7.5n to=7.9n
.meas tran w3s4 avg v(s4) from=7.5n to=7.9n
.meas tran w3s5 avg v(s5) from=7.5n to=7.9n
.meas tran w3s6 avg v(s6) from=7.5n to=7.9n
.meas tran w3s7 avg v(s7) from=7.5n to=7.9n
.meas tran w3s8 avg v(s8) from=7.5n to=7.9n
.meas tran w3s9 avg v(s9) from=7.5n to=7.9n
.meas tran w3s10 avg v(s10) from=7.5n to=7.9n
.meas tran w3s11 avg v(s11) from=7.5n to=7.9n
.meas tran w3s12 avg v(s12) from=7.5n to=7.9n
.meas tran w3s13 avg v(s13) from=7.5n to=7.9n
.meas tran w3s14 avg v(s14) from=7.5n to=7.9n
.meas tran w3s15 avg v(s15) from=7.5n to=7.9n
.meas tran w3e2 avg v(e2) from=7.5n to=7.9n
.meas tran w3e3 avg v(e3) from=7.5n to=7.9n
.meas tran w3e4 avg v(e4) from=7.5n to=7.9n
.meas tran w3e5 avg v(e5) from=7.5n to=7.9n
.meas tran w3e6 avg v(e6) from=7.5n to=7.9n
.meas tran w3e7 avg v(e7) from=7.5n to=7.9n
.meas tran w3e8 avg v(e8) from=7.5n to=7.9n
.meas tran w3e9 avg v(e9) from=7.5n to=7.9n
.meas tran w3e10 avg v(e10) from=7.5n to=7.9n
.meas tran w3e11 avg v(e11) from=7.5n to=7.9n
.meas tran w3e12 avg v(e12) from=7.5n to=7.9n
.meas tran w3e13 avg v(e13) from=7.5n to=7.9n
.meas tran w3e14 avg v(e14) from=7.5n to=7.9n
.meas tran w3e15 avg v(e15) from=7.5n to=7.9n
.meas tran w3e16 avg v(e16) from=7.5n to=7.9n
.meas tran selects_tap15 param='((w3s0 > vdd/2)+(w3s1 > vdd/2)+(w3s2 > vdd/2)+(w3s3 > vdd/2)+(w3s4 > vdd/2)+(w3s5 > vdd/2)+(w3s6 > vdd/2)+(w3s7 > vdd/2)+(w3s8 > vdd/2)+(w3s9 > vdd/2)+(w3s10 > vdd/2)+(w3s11 > vdd/2)+(w3s12 > vdd/2)+(w3s13 > vdd/2)+(w3s14 > vdd/2)+(w3s15 > vdd/2))'
.meas tran selected_tap15 param='(0*(w3s0 > vdd/2)+1*(w3s1 > vdd/2)+2*(w3s2 > vdd/2)+3*(w3s3 > vdd/2)+4*(w3s4 > vdd/2)+5*(w3s5 > vdd/2)+6*(w3s6 > vdd/2)+7*(w3s7 > vdd/2)+8*(w3s8 > vdd/2)+9*(w3s9 > vdd/2)+10*(w3s10 > vdd/2)+11*(w3s11 > vdd/2)+12*(w3s12 > vdd/2)+13*(w3s13 > vdd/2)+14*(w3s14 > vdd/2)+15*(w3s15 > vdd/2))'
.meas tran enables_tap15 param='((w3e2 > vdd/2)+(w3e3 > vdd/2)+(w3e4 > vdd/2)+(w3e5 > vdd/2)+(w3e6 > vdd/2)+(w3e7 > vdd/2)+(w3e8 > vdd/2)+(w3e9 > vdd/2)+(w3e10 > vdd/2)+(w3e11 > vdd/2)+(w3e12 > vdd/2)+(w3e13 > vdd/2)+(w3e14 > vdd/2)+(w3e15 > vdd/2)+(w3e16 > vdd/2))'

.meas tran new_select_delay trig v(c5) val={vdd/2} fall=1 targ v(s10) val={vdd/2} rise=1
.meas tran old_select_delay trig v(c5) val={vdd/2} fall=1 targ v(s5) val={vdd/2} fall=1
.meas tran enable_fall_time trig v(c8) val={vdd/2} fall=1 targ v(e16) val={vdd/4} fall=1
.meas tran w4s2 avg v(s2) from=58n to=59n
.meas tran w4s15 avg v(s15) from=58n to=59n
.meas tran w4e4 avg v(e4) from=58n to=59n
.meas tran w4e5 avg v(e5) from=58n to=59n

* Count the decode errors
* A window whose selects are not one-hot at the scheduled tap, or whose enable count is not the
* tap, counts one. After the jump down tap 2 must be selected alone and e4 and e5 must have fallen.
.meas tran decode_errors param='(abs(selects_tap0 - 1) > 0.5) + (abs(selected_tap0 - 0) > 0.5) + (abs(enables_tap0 - 0) > 0.5) + (abs(selects_tap5 - 1) > 0.5) + (abs(selected_tap5 - 5) > 0.5) + (abs(enables_tap5 - 5) > 0.5) + (abs(selects_tap10 - 1) > 0.5) + (abs(selected_tap10 - 10) > 0.5) + (abs(enables_tap10 - 10) > 0.5) + (abs(selects_tap15 - 1) > 0.5) + (abs(selected_tap15 - 15) > 0.5) + (abs(enables_tap15 - 15) > 0.5) + (w4s2 < vdd/2) + (w4s15 > vdd/2) + (w4e4 > vdd/2) + (w4e5 > vdd/2)'
.meas tran new_select_delay_ps param='new_select_delay*1e12'
.meas tran enable_fall_time_ns param='enable_fall_time*1e9'

.control
echo "dec: transient"
run
echo "dec: done"
quit
.endc
.end
