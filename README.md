# simlane-clock

simlane-clock is the multiphase clock of a four-lane serial receiver. It is a
Maneatis self-biased ring PLL on ASAP7 that multiplies a 250 MHz reference by
16 to 4.0 GHz and delivers eight phases 45 degrees apart. The charge-pump
currents are mirrored from the ring's own tail bias and the loop resistor is
the output resistance of the replica bias generator, so damping and the ratio
of bandwidth to reference are set by a capacitor ratio. It is a pre-layout
design on the kit's predictive models.

```
        up,upb  +-------------+ vctrl (C1) +--------------+ vbn  +-----------------------+ 4 pairs +-----------------+
 ref -->| pfd |-->| pump_i      |----------->| replica_bias |----->| ring                  |-------->| phase_buffer x8 |--> ph[7:0]
        |     |-->| pump_p      |--+         | bias_startup | vbp  |  delay_cell x4        |         +-----------------+
 fb --->|     |   +-------------+  +- vbp -->|              |----->|  band_load x4 (3 bit) |
  ^     +-----+ dn,dnb                 (C2)  +--------------+      +-----------------------+
  |        ^ en                 vctrl_preset <-- hold                    | stage 0 (dummies on 1 to 3)
  |        |                                                             v
  +---- divider (tspc_div2 x4) <-------------------------------- cml_to_cmos x4
```

## 1 Results

The table below is written by `scripts/results_table.py` from the report of
the signoff run that it names. Figures come from transistor-level schematic
simulation in ngspice unless the row says otherwise.

<!-- results:begin -->
No signoff run has been recorded yet.
<!-- results:end -->

## 2 Set-up

The project needs these tools on the machine: ngspice 45 with the BSIM-CMG
OSDI model of the ASAP7 kit under `$PDK_ROOT`, tclsh 8.6, GNU make, Python 3.11
and `signoff`, the sign-off command of this workplace. `.ci/run` installs the
Python packages (NumPy, SciPy, pytest, Matplotlib) into `build/venv` and puts
it first on the path. Every package that the specification names is served
here, so none is replaced.

| Command | What it does |
|---|---|
| `make signoff` | Assembles the netlists and runs `signoff run signoff/pll.toml`, the main job |
| `make check` | Runs the unit tests of the measurement code |
| `make ring CORNER=tt` | Runs one bench (ring, loop, pump or div) at one corner outside signoff, in `build/run/` |
| `make plots` | Redraws the tuning curves and the lock transient from the last bench runs |
| `make readme` | Rewrites the results table from `build/signoff/pll/report.json` |

On a fresh machine, `bash .ci/run` does the whole job: it installs the
packages, runs `make check` and then `make signoff`, and fails on SIGNOFF FAIL
or ERROR.

`signoff` judges the benches against the locked limits of the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands on the list of open items,
`signoff/pending`, with its reason. This step of the design ends OPEN.

## 3 Benches

The ring bench (`bench/ring.tcl`) sweeps vctrl in every band across its
tuning window, where the replica holds its output within 10 mV of vctrl, the
ring swing is at least 150 mV and the pump's up and down currents agree
within 10 %. It then holds UP with both pumps connected in the lightest band
and counts the divider against the ring. It logs K_v and K_p (vbn held) per
band.

The loop bench (`bench/loop.tcl`) finds the band and the vctrl of 4.0 GHz by
its own short ring sweep, starts the whole transistor loop there with a
phase error of at least 200 ps, and runs until the error has settled plus
ten reference cycles. The reference arrives from a 20 ps pulse through
50 Ohm and a two-stage buffer on the bench supply. Every phase buffer drives a lane stand-in on a separate supply, so
power_mw counts the loop and the phase buffers only.

The table below gives the lock point and loop parameters that these benches
measured at each corner, in the ring benches of the CI run of commit
6c21d70 on 2026-12-20. K_v and K_p are negative
because a higher vctrl or vbp slows the ring.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock band, vctrl of 4.0 GHz (V) | 3, 0.406 | 0, 0.409 | 7, 0.429 |
| Tuning window of vctrl (V) | 0.340 to 0.475 | 0.370 to 0.455 | 0.350 to 0.490 |
| K_v in the lock band (GHz/V) | -34.4 | -23.8 | -47.9 |
| K_p in the lock band, vbn held (GHz/V) | -13.7 | -12.1 | -16.7 |
| g_mB of the vbp buffer (mS) | 0.56 | 0.33 | 0.85 |
| pump_i and pump_p fins | 1 and 16 | 1 and 16 | 1 and 16 |

## 4 Run times

The loop bench at tt took 2567 s of CPU time in its settling run (270 ns
of loop simulated at 9.5 s a nanosecond, stopped once the error and its
ten-cycle mean had settled), plus about 3 minutes for its ring sweep, in the
run of `bench/loop.tcl` outside signoff whose lock transient is
`doc/lock_tt.png`. That is over the 30-minute aim, so the loop bench's time
limit is 60 minutes, not 45. At ss the settling run took 1132 s for 142 ns.
The ring bench took 694 s at tt, 691 s at ss and 789 s at ff (`make ring`).
The wall time of the whole CI run is recorded in this section after each
landing.

## 5 Plots

`doc/tuning_tt.png` shows the tt tuning curves of every band inside its
window, drawn by `scripts/plot_tuning.py` from `make ring CORNER=tt`.
`doc/lock_tt.png` shows the phase error and vctrl of the tt loop run, drawn by
`scripts/plot_lock.py` from the loop bench's `lock.csv`.
