* ----------------------------------------------------------------------------
* blocks_ring.sp  ring with the inputs it drives, for the gain runs
* ----------------------------------------------------------------------------
* Every ring pair drives two phase buffers and a converter, as in pll_core.
* What those drive does not reach the ring: with the lane stand-ins and the
* divider in place the ring ran at the same frequency to 1 ppm (tt, band 3,
* 4.0 GHz) and the run took half as long again, so they are left out here.
.subckt ring_near p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp band0 band1 band2 vdd

* ---- ring ------------------------------------------------------------------
Xring    p0 n0 p1 n1 p2 n2 p3 n3 vbn vbp band0 band1 band2 vdd 0 ring

* ---- phase buffers ---------------------------------------------------------
Xphase0  p0 n0 ph0 vdd 0 phase_buffer
Xphase1  p1 n1 ph1 vdd 0 phase_buffer
Xphase2  p2 n2 ph2 vdd 0 phase_buffer
Xphase3  p3 n3 ph3 vdd 0 phase_buffer
Xphase4  n0 p0 ph4 vdd 0 phase_buffer
Xphase5  n1 p1 ph5 vdd 0 phase_buffer
Xphase6  n2 p2 ph6 vdd 0 phase_buffer
Xphase7  n3 p3 ph7 vdd 0 phase_buffer

* ---- converters ------------------------------------------------------------
Xconv0   p0 n0 clk    vdd 0 cml_to_cmos
Xconv1   p1 n1 dummy1 vdd 0 cml_to_cmos
Xconv2   p2 n2 dummy2 vdd 0 cml_to_cmos
Xconv3   p3 n3 dummy3 vdd 0 cml_to_cmos

* ---- wire load -------------------------------------------------------------
Cw_ph0    ph0    0 0.15f
Cw_ph1    ph1    0 0.15f
Cw_ph2    ph2    0 0.15f
Cw_ph3    ph3    0 0.15f
Cw_ph4    ph4    0 0.15f
Cw_ph5    ph5    0 0.15f
Cw_ph6    ph6    0 0.15f
Cw_ph7    ph7    0 0.15f
Cw_clk    clk    0 0.15f
Cw_dummy1 dummy1 0 0.15f
Cw_dummy2 dummy2 0 0.15f
Cw_dummy3 dummy3 0 0.15f
.ends ring_near
