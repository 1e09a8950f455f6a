.. ---------------------------------------------------------------------------
.. loop_model.rst  phase-domain loop model and per-cycle plant
.. ---------------------------------------------------------------------------

Loop model
==========

1 Model
-------

The loop model (``model/loop.py``) follows the self-biased loop one event at
a time between reference edges. The reset PFD sets UP on a reference edge and
DN on a feedback edge, and clears both one reset pulse after the later of
the two, so each pulse lasts the phase error plus the reset pulse. The pumps
see UP and DN one detector delay after the detector's input edges. The
integral pump charges C1 on vctrl. The proportional pump drives the offset of
vbp from its buffer, which relaxes through g_mB on C2. Between events the
ring runs at

    f = s * (F_band(vctrl) + K_p * dvbp)

where F_band is the band's measured tuning curve, K_p the ring's gain to vbp
with vbn held, and s the frequency scale (1 unless a test slows the ring). A
feedback edge falls each time the ring has run N = 16 cycles. Every
quantity between events has a closed form or a Gauss-Legendre integral, and
each feedback edge time is solved to 0.1 fs, so the model has no time step.

A higher vctrl or vbp slows this ring, so K_v and K_p are negative. UP lowers
both vctrl and vbp, and the signs in the model follow the circuit. Figures
are printed as magnitudes.

The tuning curve is a monotone cubic through the ring bench's points. Beyond
the points it follows the end slopes, and vctrl is held inside the pump's
output range, from vctrl_min_v to vctrl_max_v. A pump cannot drive vctrl past
that range.

Each request reaches the proportional pump through a one-shot, so pump_p
conducts for the request or the one-shot's pulse, whichever is shorter,
while the integral pump takes the whole request. The model clips the
proportional pump's on-time at kick_limit_s after the request reaches the
pumps. A parameter set without kick_limit_s has no clip, and its
proportional path stays proportional to the whole phase error. The model
bench measures the pulse in ``bench/decks/blocks_kick.sp``, which holds UP
and then DN high for 2 ns, each through 50 Ohm and a two-stage buffer, into
pump_filter with vctrl, vbp and vbn forced at the preset (at the lock
point in the loop bench, section 4). The pulse is the
time that pump_p's switch drive spends above half the supply, and
kick_limit_s is the mean of the UP and DN pulses. A request that does not
outlast its pulse by 50 ps fails the measurement. The one-shot's own
delay of about 25 ps is left out of the model, which starts both pumps
together.

2 Loop equations
----------------

The continuous figures come from these equations, with K_v the slope of the
tuning curve and I_cp1 the mean of the UP and DN currents, both at the lock
point of the band.

    omega_n = sqrt(I_cp1 * K_v / (N * C1))
    R_eff   = (I_cp2 / I_cp1) * (K_p / K_v) / g_mB
    zeta    = R_eff * C1 * omega_n / 2
    f_p3    = g_mB / (2 * pi * C2)

The continuous closed loop uses the open-loop gain
K_v I_cp1 (1 / (s C1) + R_eff / (1 + s C2 / g_mB)) / (N s), so it holds the
C2 pole but neither sampling nor the detector.

3 Bandwidth and damping
-----------------------

The rows take bandwidth and damping from the per-cycle model. Its map from
one mid-period state (vctrl, vbp offset, feedback phase) to the next is
linearised at the lock point of each band by central differences, and the
reference-to-output transfer H(z) is evaluated at z = exp(j 2 pi f T) up to
half the reference frequency. The linearised map must give a DC gain of 1
within 0.1 % and poles inside the unit circle, or the figure fails.

The bandwidth is the highest frequency at which the magnitude of H falls
through -3 dB. The damping is the equivalent damping: that of the
second-order type-II loop, (2 zeta w_n s + w_n^2) / (s^2 + 2 zeta w_n s +
w_n^2), whose closed-loop peak equals the peak of H. The C2 pole, the
sampling and the detector timing therefore all count in it. A damping of 0.7
corresponds to 2.1 dB of peaking and a damping of 1.0 to 1.25 dB. zeta from
the equations is printed beside it but is not used by any row.

Every band whose tuning curve reaches 4.0 GHz inside its points counts.
bw_min_mhz and bw_max_mhz are the least and greatest bandwidth over those
bands, and zeta_min is the least equivalent damping. Bands that cannot lock
at the corner are listed in a note.

4 Step comparison
-----------------

The transistor loop bench writes its phase error (feedback minus reference
at each reference edge) and vctrl after a phase step from lock. Its ring
may run slightly off 4.0 GHz before the detector is enabled, so the record
can hold a small frequency step as well. The model starts in the same band
and is matched to the record at the first reference edge in two figures.
Its vctrl lies as far from its lock point as the transistor's first vctrl
lies from the mean of its last ten cycles, and its first error at the
detector equals the transistor's. A late feedback edge is read after the UP
pulse has already kicked vbp, and an early one has already opened DN, so
the model's starting phase step differs from the first error by a few
picoseconds. When the bench gives its feedback period before the enable
(--fb-period), the model's vctrl starts instead where its ring runs at N
over that period, so the frequency step does not rest on the model's K_v
agreeing with the transistor's.

model_err_pct is the largest per-cycle difference of the two trajectories,
each less the mean of its own last ten cycles, as a percentage of the first
error. The transistor record must hold columns time_ns, phase_error_ps and
vctrl_v, at least 20 cycles and one reference period between rows, or the
comparison fails.

The loop bench feeds the comparison with blocks measured at its own lock
band and vctrl (``blocks::at_point`` in ``scripts/blocks.tcl``). These are
the pump currents and g_mB across the window, the preset, K_v and K_p from
ring pairs 10 mV either side of the lock vctrl, the pump's output range, C1
and C2 by AC, the detector's delay and reset pulse, and the one-shot's
pulse. The parameter set it writes holds the lock band alone and no
startup_s, because the bias start-up run is left out to keep the bench
short. The comparison and the step command accept such a set for the band
it holds, while the figures command and the plant still require every band
and startup_s. At ss these measurements and the comparison took 60 to
89 CPU seconds, run on a shared machine.

5 Transfer functions for the noise estimate
-------------------------------------------

``closed_loop(params, band, frequencies_hz, form="cycle")`` returns two
magnitude arrays. The first is the reference-to-output low-pass H, the
second the ring-to-output high-pass 1 - H. Both are phase transfers
normalised to the output, so H is 1 at low frequency. With form "cycle"
they come from the linearised per-cycle model and hold below 125 MHz. With
form "continuous" they come from the equations of section 2.

6 Plant for the control logic
-----------------------------

``model/plant.py`` wraps the same loop for the logic bench. Each call of
``Plant.step(pd, hold, pfd_en, band)`` runs one reference period and returns
the feedback edges in it, in seconds from its reference edge. Every node
starts at zero. The following table gives what each control does in the
plant.

=========  ==================================================================
Control    Action in the plant
=========  ==================================================================
pd         High: bias, pumps and ring off. After it falls the ring and
           pumps start startup_s later.
hold       High: vctrl relaxes to preset_v with the time constant
           tap_ohm * c1_f.
pfd_en     High: the detector and both pumps act as in section 1.
band       Selects the tuning curve and K_p of that band.
=========  ==================================================================

``inject_slip(n)`` delays the divider output by n feedback cycles, so n edges
are lost. A negative n gives n extra edges, one ring cycle apart. vctrl,
frequency_hz and phase_error_s can be read after each step.

The plant ring keeps running whatever UP and DN do. With kick_limit_s a
held request gives one bounded kick on vbp, as the one-shot gives the
transistor loop. The transistor ring of the first loop, which had no
one-shot, stopped when the proportional pump held vbp far below its buffer,
and a plant without kick_limit_s would not show that.

7 Parameters
------------

One JSON file holds the parameters of a corner. The following table lists
the keys that every file must have.

==================  ===========================================================
Key                 Meaning
==================  ===========================================================
corner              tt, ss or ff
generated_by        Command and run that made the file
f_ref_hz, n_div     Reference frequency and divide ratio
bands               Tuning curve of each band 0 to 7, vctrl_v rising and f_hz
kp_hz_per_v         Gain to vbp with vbn held, each band (negative)
icp1_a, icp2_a      Integral and proportional pump currents at the lock point
gmb_s, c1_f, c2_f   vbp buffer conductance, loop capacitors with cfac
detector_delay_s    From a detector input edge to its request at the pumps
preset_v, tap_ohm   Preset level and its Thevenin resistance with rfac
startup_s           Bias start-up from every node at zero
vctrl_min_v,        Output range of the integral pump
vctrl_max_v
frequency_scale     1, or less to slow the ring in a test
==================  ===========================================================

A set for a step comparison needs only its own band in bands and
kp_hz_per_v and may lack startup_s (section 4).

Optional keys are reset_pulse_s (the width of UP and DN at zero error,
detector_delay_s when it is absent), lock_band (the band that the loop bench
locks in), lock_vctrl_v, icp1_curve and icp2_curve (UP and DN currents of
each pump against vctrl), gmb_curve (g_mB against vctrl) and kick_limit_s
(the one-shot's pulse, no clip when it is absent). The committed plant files
tests/cases/plant_tt.json, plant_ss.json and plant_ff.json hold no
kick_limit_s, so they model the proportional path without the one-shot.
A curve replaces its single figure at every vctrl, in the time domain and in
the figures of each band. Without icp2_curve the proportional pump follows
icp1_curve in the ratio icp2_a / icp1_a.

8 Commands
----------

The loop bench and the model bench call these command lines.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Command
     - Prints or writes
   * - ``python3 model/loop.py figures PARAMS.json``
     - bw_min_mhz, bw_max_mhz and zeta_min, with notes for each band
   * - ``python3 model/loop.py step PARAMS.json STEP_PS CYCLES OUT.csv [--band B] [--offset MV]``
     - The model trajectory, as a CSV like the loop bench's lock.csv
   * - ``python3 model/loop.py compare TRAN.csv PARAMS.json [--band B] [--fb-period S] [--out MODEL.csv]``
     - model_err_pct
   * - ``python3 model/plant.py params CORNER RUN_DIR OUT.json --delay S --startup S
       --source TEXT [--commit REV]``
     - A parameter file from a ring bench run folder and the loop cells, those
       of the working tree or of commit REV

Without --band the band is the file's lock_band. Every command exits non-zero
with a message on a missing or unreadable input.

9 Figures of the first loop
---------------------------

The committed parameter files tests/cases/plant_tt.json, plant_ss.json and
plant_ff.json hold the loop of commit bd7fa95 (C1 5 pF, C2 0.5 pF, pump_p
16 fins of pump_i). Each names the ring bench, detector and start-up runs
that it comes from. The model gives these figures from them, by
``python3 model/loop.py figures`` at each corner.

=============================  =========  =========  =========  ==============
Figure                         tt         ss         ff         Limit
=============================  =========  =========  =========  ==============
Bands that can lock            0 to 7     0 to 2     0 to 7
bw_min_mhz                     13.10      16.03      14.25      at least 8
bw_max_mhz                     22.34      21.98      19.27      at most 16
zeta_min                       0.890      1.570      0.603      at least 0.7
=============================  =========  =========  =========  ==============

The bandwidth grows from the lightest band (0) to the heaviest (7) at every
corner, by 1.7 times at tt. The integral pump's current follows vbn, which rises as
the lock point moves down in vctrl, from 1.74 uA in band 0 (0.437 V) to
5.07 uA in band 7 (0.367 V) at tt, while K_v falls only from 42 to 29 GHz/V.
The loop of this commit therefore misses bandwidth_high at every corner and
damping at ff. With the cells of commit 810516e (C1 11 pF, C2 0.65 pF,
pump_p 13 fins) on the same ring and pumps, the model gives 9.7 to 16.2 MHz
at tt, 12.4 to 16.8 MHz at ss and 10.1 to 13.6 MHz at ff, with least damping
1.08, 1.91 and 0.74, so the heaviest lockable band still passes 16 MHz at tt
and ss (failure 4.9). These files hold g_mB at one value in every band,
while g_mB rises as vctrl falls and narrows the heavy bands, so the rows are
decided by the model bench's figures, whose parameter sets carry g_mB and
pump_p against vctrl.

10 One-shot limit at typical
----------------------------

The model bench ran at tt on the cells of commit 31afc60 (lock band 2 at
0.415 V) and measured a one-shot pulse of 346.8 ps (346.5 ps on UP and
347.0 ps on DN). The same parameter set without kick_limit_s gives the
figures in the following table, run through the same model, logic plant and
noise estimate.

=============================  ===========  ===========
Figure                         Clipped      Not clipped
=============================  ===========  ===========
bw_min_mhz                     9.346        9.346
bw_max_mhz                     13.23        13.23
zeta_min                       1.163        1.163
lock_us                        4.548        4.548
rj_ps                          9.676        9.676
=============================  ===========  ===========

No figure moves, because in lock each request lasts about the reset pulse
(97 ps), far inside the one-shot's pulse, so the linearised loop and the
noise estimate do not see the clip. Lock from reset is counted in whole
windows, and the loop pulls in within the first window either way. The
clip acts on larger phase steps. From lock in band 2, ``loop.py step``
gives the same trajectory for a 250 ps step, whose first request ends just
inside the pulse. For steps of 500, 1000 and 1500 ps the clipped and
unclipped trajectories differ by 17, 37 and 45 % of the first error (by the
measure of model_err_pct), because the clipped proportional path corrects
less in the first cycles. After one cycle the 1000 ps step stands at
914 ps with the clip and 777 ps without.

The comparison of section 4 was run at ss, outside the loop bench, on the
loop bench record of the ss rehearsal of commit e39e15b (band 0 at 0.408 V,
a first error of 237.6 ps), with the blocks measured on the cells of main.
The pulse there is 468 ps against a first request of about 377 ps, so
model_err_pct is 6.1 % with and without the clip. The deck, run alone at
the lock points of the three corners, gives 357 ps at tt (0.415 V), 468 ps
at ss (0.408 V) and 227 ps at ff (0.427 V). The loop decks of failure note
1.8 gave 384, 593 and 193 ps, measured another way. At ff the 250 ps step
of the loop bench outlasts the pulse, so the clip acts there.
