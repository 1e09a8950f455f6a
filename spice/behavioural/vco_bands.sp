* ----------------------------------------------------------------------------
* vco_bands.sp  behavioural banded oscillator and divider for co-simulation
* ----------------------------------------------------------------------------
* Stands in for ring, band bank, replica_bias, bias_startup, converter and the
* divide-by-n chain. The divider output comes from the ring's phase, not from
* counted ring edges, so a deck holding it steps at the reference rate. The
* output is driven rail to rail from the vdd parameter of the deck.
*
* Each band's tuning curve is given in GHz at nine vctrl points spread evenly
* from vlow to vhigh (f<band>_<point>), and continues with its end slopes
* beyond them. vctrl is clamped to vmin..vmax, the span the pumps can reach.
* kp<band> is the gain to vbp with vbn held, in Hz/V.

.subckt vco_bands vctrl vbp band0 band1 band2 pd fb vdd vss
+ vlow=0.34 vhigh=0.475 vmin=0.25 vmax=0.65 gmb=0.56m startup=100n n=16 edge=20p
+ kp0=-13.7g kp1=-13.7g kp2=-13.7g kp3=-13.7g kp4=-13.7g kp5=-13.7g kp6=-13.7g kp7=-13.7g
+ f0_0=4 f0_1=4 f0_2=4 f0_3=4 f0_4=4 f0_5=4 f0_6=4 f0_7=4 f0_8=4
+ f1_0=4 f1_1=4 f1_2=4 f1_3=4 f1_4=4 f1_5=4 f1_6=4 f1_7=4 f1_8=4
+ f2_0=4 f2_1=4 f2_2=4 f2_3=4 f2_4=4 f2_5=4 f2_6=4 f2_7=4 f2_8=4
+ f3_0=4 f3_1=4 f3_2=4 f3_3=4 f3_4=4 f3_5=4 f3_6=4 f3_7=4 f3_8=4
+ f4_0=4 f4_1=4 f4_2=4 f4_3=4 f4_4=4 f4_5=4 f4_6=4 f4_7=4 f4_8=4
+ f5_0=4 f5_1=4 f5_2=4 f5_3=4 f5_4=4 f5_5=4 f5_6=4 f5_7=4 f5_8=4
+ f6_0=4 f6_1=4 f6_2=4 f6_3=4 f6_4=4 f6_5=4 f6_6=4 f6_7=4 f6_8=4
+ f7_0=4 f7_1=4 f7_2=4 f7_3=4 f7_4=4 f7_5=4 f7_6=4 f7_7=4 f7_8=4

* ---- vctrl points ----------------------------------------------------------
.param g0={vlow}
.param g1={vlow + 1*(vhigh - vlow)/8}
.param g2={vlow + 2*(vhigh - vlow)/8}
.param g3={vlow + 3*(vhigh - vlow)/8}
.param g4={vlow + 4*(vhigh - vlow)/8}
.param g5={vlow + 5*(vhigh - vlow)/8}
.param g6={vlow + 6*(vhigh - vlow)/8}
.param g7={vlow + 7*(vhigh - vlow)/8}
.param g8={vhigh}

* ---- band code -------------------------------------------------------------
Bx0    x0    vss  v = min(max(v(band0)/v(vdd), 0), 1)
Bx1    x1    vss  v = min(max(v(band1)/v(vdd), 0), 1)
Bx2    x2    vss  v = min(max(v(band2)/v(vdd), 0), 1)
Bvc    vc    vss  v = min(max(v(vctrl), {vmin}), {vmax})

* ---- tuning curves, GHz ----------------------------------------------------
Bf0    f0    vss  v = pwl(v(vc), {g0},{f0_0}, {g1},{f0_1}, {g2},{f0_2}, {g3},{f0_3}, {g4},{f0_4}, {g5},{f0_5}, {g6},{f0_6}, {g7},{f0_7}, {g8},{f0_8})
Bf1    f1    vss  v = pwl(v(vc), {g0},{f1_0}, {g1},{f1_1}, {g2},{f1_2}, {g3},{f1_3}, {g4},{f1_4}, {g5},{f1_5}, {g6},{f1_6}, {g7},{f1_7}, {g8},{f1_8})
Bf2    f2    vss  v = pwl(v(vc), {g0},{f2_0}, {g1},{f2_1}, {g2},{f2_2}, {g3},{f2_3}, {g4},{f2_4}, {g5},{f2_5}, {g6},{f2_6}, {g7},{f2_7}, {g8},{f2_8})
Bf3    f3    vss  v = pwl(v(vc), {g0},{f3_0}, {g1},{f3_1}, {g2},{f3_2}, {g3},{f3_3}, {g4},{f3_4}, {g5},{f3_5}, {g6},{f3_6}, {g7},{f3_7}, {g8},{f3_8})
Bf4    f4    vss  v = pwl(v(vc), {g0},{f4_0}, {g1},{f4_1}, {g2},{f4_2}, {g3},{f4_3}, {g4},{f4_4}, {g5},{f4_5}, {g6},{f4_6}, {g7},{f4_7}, {g8},{f4_8})
Bf5    f5    vss  v = pwl(v(vc), {g0},{f5_0}, {g1},{f5_1}, {g2},{f5_2}, {g3},{f5_3}, {g4},{f5_4}, {g5},{f5_5}, {g6},{f5_6}, {g7},{f5_7}, {g8},{f5_8})
Bf6    f6    vss  v = pwl(v(vc), {g0},{f6_0}, {g1},{f6_1}, {g2},{f6_2}, {g3},{f6_3}, {g4},{f6_4}, {g5},{f6_5}, {g6},{f6_6}, {g7},{f6_7}, {g8},{f6_8})
Bf7    f7    vss  v = pwl(v(vc), {g0},{f7_0}, {g1},{f7_1}, {g2},{f7_2}, {g3},{f7_3}, {g4},{f7_4}, {g5},{f7_5}, {g6},{f7_6}, {g7},{f7_7}, {g8},{f7_8})

* ---- selected band ---------------------------------------------------------
* Products of the bit levels weight the bands, so a code edge moves the
* frequency smoothly from one curve to the next.
Bw0    w0    vss  v = (1 - v(x2)) * (1 - v(x1))
Bw1    w1    vss  v = (1 - v(x2)) * v(x1)
Bw2    w2    vss  v = v(x2) * (1 - v(x1))
Bw3    w3    vss  v = v(x2) * v(x1)
Bfband fband vss  v = v(w0) * ((1 - v(x0))*v(f0) + v(x0)*v(f1)) + v(w1) * ((1 - v(x0))*v(f2) + v(x0)*v(f3))
+                   + v(w2) * ((1 - v(x0))*v(f4) + v(x0)*v(f5)) + v(w3) * ((1 - v(x0))*v(f6) + v(x0)*v(f7))
Bkp    kp    vss  v = 1e-9 * (v(w0) * ((1 - v(x0))*{kp0} + v(x0)*{kp1}) + v(w1) * ((1 - v(x0))*{kp2} + v(x0)*{kp3})
+                   + v(w2) * ((1 - v(x0))*{kp4} + v(x0)*{kp5}) + v(w3) * ((1 - v(x0))*{kp6} + v(x0)*{kp7}))

* ---- vbp buffer ------------------------------------------------------------
Ebuf   vbuf  vss  vctrl vss 1
Gbuf   vbp   vbuf vbp   vbuf {gmb}

* ---- bias start-up ---------------------------------------------------------
* awake ramps by 1 V over the start-up time once pd falls, and the ring runs
* from 1 V on. pd high empties it.
Bawake vss   awake i = v(pd) < 0.5*v(vdd) ? (v(awake) < 1.5 ? 1p/{startup} : 0) : -1m*v(awake)
Cawake awake vss  1p
Rawake awake vss  1t

* ---- frequency, GHz ------------------------------------------------------
* The ring starts over 2 % of the start-up time rather than at once, since
* a step in the frequency stalled the time step. The floor of 1 Hz keeps a
* held ring's next edge finite and far away, and the oscillator's table
* starts there so that it never sees zero.
Bfreq  freq  vss  v = (0.5 + 0.5*tanh((v(awake) - 1)/0.01)) * max(v(fband) + v(kp)*(v(vbp) - v(vctrl)), 0) + 1e-9

* ---- divider output -------------------------------------------------------
* A digital oscillator at the ring frequency over n gives fb, so its edges
* fall at event times and reach the analog side as set ramps. A ramp that
* only a behavioural source drew would be invisible to the time step
* control and would be crossed in one step.
Aosc   freq  fb_d  divided
Adrv   [fb_d] [fb] edge
.model divided d_osc      (cntl_array=[0 10] freq_array=[1 {10e9/n}] duty_cycle=0.5
+                          init_phase=0 rise_delay=1p fall_delay=1p)
.model edge    dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                          t_rise={edge} t_fall={edge})
.ends vco_bands
