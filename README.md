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
and `signoff`, the sign-off command of this workplace. Python packages (NumPy,
SciPy, pytest, Matplotlib) are installed by `.ci/run` into `build/venv`.

| Command | What it does |
|---|---|
| `make signoff` | Assembles the netlists and runs `signoff run signoff/pll.toml`, the main job |
| `make check` | Runs the unit tests of the measurement code |
| `make ring CORNER=tt` | Runs one bench at one corner outside signoff, in `build/run/` |
| `make plots` | Redraws the tuning curves and the lock transient from the last bench runs |
| `make readme` | Rewrites the results table from `build/signoff/pll/report.json` |

`signoff` judges the benches against the locked limits of the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items,
`signoff/pending`. The CI script `.ci/run` installs the Python packages, runs
`make check` and then `make signoff`, and fails on SIGNOFF FAIL or ERROR.

## 3 Run times

Run times are recorded in section 3 of this file after each CI run.
