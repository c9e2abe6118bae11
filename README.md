# elaramp

elaramp is an 8-bit, 1 MS/s first-order-hold waveform DAC, a hard macro on IHP
SG13G2 for a low-power microcontroller. A digital differentiator turns each new
code into a signed step of at most 63 codes. The step steers binary-weighted
11 nA current cells into the summing node of a Miller integrator, so the
output joins consecutive samples by ramps and its images fall as
(sin x/x)², 59.6 dB under the tone for the first image of a tone at fclk/32.
A 4.8 MΩ leak resistor across the integrating capacitor holds the output's
mean at vcm, so the DAC is AC-coupled above about 3.3 kHz. No reconstruction
filter is needed, and the macro draws about 12.7 µW with its logic at
typical.

```
 code[7:0] ─┐                        n_on[5:0]
 clk ───────┼─► elaramp_diff ────────p_on[5:0]──► elaramp_array ──► sum
 rst_n ─────┘     │       │                           │
         ovf ◄────┘       └─► clear                   └──► vdump
                                │
 trim[4:0] ──► elaramp_capbank ◄┘   8.5 pF + 5-bit trim bank, clear switch, sum to out
 leak_en ────► elaramp_leak         4.8 MΩ rhigh and switch, sum to out
 vcm ────────► elaramp_opamp        (+) vcm, (−) sum ──► out ──► 10 pF
 iref ───────► elaramp_bias         vbn vbnc vbp vbpc to the array, ibias to the op-amp
```

## Results

The figures below come from one whole run of `bash .ci/run` on a clean clone
of commit 015e41f, with an empty HOME (`signoff run` on
`signoff/elaramp.toml`, `signoff/elaramp_cells.toml` and
`signoff/elaramp_opamp.toml`, side by side). Every analog block runs as
transistors and the differentiator is co-simulated from its RTL. The
current-cell core `elaramp_cells` and the op-amp `elaramp_opamp` are
extracted from their layouts (capacitance only). The bias block, drivers,
capacitor bank and leak are simulated from their schematics with estimated
wire loads. The SNDR, the noise and the model's image come from the
real-number model, whose parameters come from block runs of the same
netlists at the same corner and sample. The logic's figures come from Icarus
and from the OpenROAD flow. The slope figures are the worst of the four
supply and temperature extremes, each trimmed once at 1.2 V and 27 C.

| Figure | Limit | tt | slow | fast | Bench | From |
|---|---|---|---|---|---|---|
| Ramp error, settled levels (LSB) | at most 1.0 | 0.217 | 0.042 | 0.398 | ramp | transistors |
| First image, fclk - fout (dBc) | at most -50, stretch -56 | -58.57 | -58.26 | -59.09 | tone | transistors |
| First image of the model on the same record (dBc) | printed | -58.60 | -58.31 | -59.10 | tone | model |
| Model image against the transistors (dB) | at most 3 | 0.03 | 0.05 | 0.01 | tone | both |
| Model less transistors, rms under the tone (dB) | at most -49.7 | -56.09 | -51.85 | -58.53 | tone | both |
| Leak settling over the record (LSB) | printed | 0.017 | -0.031 | 0.110 | tone | transistors |
| Power of the analog circuit during the tone (µW) | printed | 8.742 | 7.791 | 10.045 | tone | transistors |
| Power of the logic during the tone (µW) | printed | 3.941 | 3.286 | 5.068 | tone | OpenSTA |
| Total power during the tone (µW) | at most 25, stretch 12 (tt) | 12.682 | 11.077 | 15.113 | tone | both |
| Integrator phase margin, codes 0 and 31 (deg) | at least 55 | 70.1 | 74.0 | 65.7 | stab | transistors |
| Op-amp alone, 10 pF feedback into 10 pF (deg) | at least 55 | 70.5 | 74.6 | 66.0 | opamp_stab | extracted op-amp |
| Trim code chosen at 1.2 V and 27 C | | 15 | 6 | 26 | trim | transistors |
| Slope error after trim, worst extreme (%) | at most 1.5 | 0.360 | 0.084 | 0.327 | trim | transistors |
| Slope error before trim, worst extreme (%) | printed | 0.78 | 9.71 | 9.99 | trim | transistors |
| Damped-integration corner, at the corner (kHz) | 2 to 6 | 3.33 | 2.49 | 4.93 | trim | transistors |
| Wake-up after the supplies start (µs) | at most 60 | 54.5 | 54.5 | 46.5 | powerup | transistors |
| Output from vcm, power-up with a stopped clock (mV) | at most 1.1 | 0.21 | 0.38 | 0.13 | powerup_noclock | transistors |
| SNDR with noise, DC to fclk/2, worst of ten mismatch samples (dB) | at least 44 | 49.75 | | | model | model |
| SNDR with noise, nominal sample (dB) | at least 44 | 49.93 | 49.93 | 49.75 | model | model |
| Output noise of the model, DC to fclk/2, ten samples (µV rms) | printed | 108.6 to 118.9 | | | model | model, from .noise |
| Logic bench failures | 0 | 0 | | | logic | RTL and model |
| Outputs unknown after reset | 0 | 0 | | | logic | RTL |
| Routing and antenna violations | 0 | 0 | | | flow | routed netlist |
| Worst setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 494.15 | | | flow | routed netlist |
| Worst hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.12 | | | flow | routed netlist |

The SNDR of the ten samples lies between 49.75 and 50.73 dB (mean 50.14)
with the model's noise, which takes 0.8 dB to 1.0 dB from each sample. The
noise is an estimate from `.noise` runs of the static circuit, carried into
the model as a current into `sum`; for sample 1 of the earlier record it
splits into 70 µV from the idle circuit (op-amp, leak, bias and the vcm
source), 46 µV and 69 µV from the N and P units' own noise, and 26 µV and
37 µV from their shared bias lines (`doc/model_noise.rst`). The SNDR rose
from 47.29 dB (worst, CI run on 44f44a5) when the model's array run moved
to the macro's logic path, which reads bit currents up to 2% apart from the
earlier run; that spread is open (`doc/model_difference.rst`). The flow's
worst removal slack from the reset synchroniser is 0.26 ns (fast) and its
worst recovery slack 998.38 ns (slow). The logic's power at each corner is
OpenSTA's with that process's Liberty (typical 1.2 V 25 C, slow 1.08 V
125 C, fast 1.32 V -40 C). The total power at tt meets the 25 µW limit and
misses the 12 µW stretch by 0.682 µW.

That run lost the leak decay's operating point at slow (design failure notes).
The commit after it runs such a deck once more without the node shunt, and
the trim's slow column above comes from `signoff sim signoff/elaramp.toml trim
--corner slow` on that commit, where all five runs passed and one used the
second setting. The whole `.ci/run` was not repeated on it. The other trim
figures of the table ran with the shunt, which the final commit adds only
on a retry. Without it the worst tt extreme (1.32 V, 0 C) reads 0.338%
(CI run on 8130bb5, and `signoff sim` on the final commit) against 0.360%
with it, so the shunt moves the slope figures by about 0.02%.

The same run judged the drawn core alone in its own configuration: DRC
clean, LVS match, and bit 4's P to N current ratio within 0.61% of 1 over
ten mismatch samples at each corner (limit 1.06%, worst at slow, sample 2).
The full-scale P to N ratio of those samples lies within 0.9963 to 1.0046.
The longer P units moved the systematic P to N ratio: the ramp error at tt
is 0.30 LSB against 0.10 LSB with 14 µm units.

`make ramp-mismatch` on e8bcdee (22 µm P units, core and op-amp extracted,
the N row with its tie strips) misses 1.0 LSB on one of ten samples, sample 8,
at both supplies (1.438 LSB at 1.2 V and 1.453 LSB at 1.32 V). On fb2b16d,
with the op-amp's schematic and no tie strips, two samples missed at 1.2 V
(1.006 and 1.010 LSB) and one at 1.32 V (1.097 LSB), and with 14 µm units
four and five samples missed, worst 2.19 LSB. The tie strips changed the
order of the devices in the core's extraction, so each sample's draws fall
on other devices: sample 8 at 1.2 V read 0.543 LSB on 9babe4c (`signoff sim`
of the same bench and samples at 1.2 V, where sample 5 missed at 1.138 LSB)
and 1.438 LSB on e8bcdee. The nominal run at 1.2 V read 0.217 LSB on
9babe4c and 0.315 LSB on e8bcdee with the bench's relative tolerance of
1e-4, and 0.205 and 0.211 LSB with both nominal decks rerun in ngspice at
1e-5, so the strips themselves move it by about 0.01 LSB. All these ramp
figures are of the core and op-amp extracted, the other blocks' schematics.
The misses stay on the pending list.
`make trim-mismatch` on e8bcdee kept all ten samples within the slope row at
the four supply and temperature extremes, worst 0.74% (sample 10 at 1.32 V
and 0 C). `make crossings` on e8bcdee (core and op-amp extracted) met stab,
ramp and trim at all five crossings. The smallest margin there is the ramp
at fast, 1.08 V and 70 C (0.77 LSB).

The power counts both supply pins, iref times vdd, the power exchanged with
vcm and vdump, and the logic's share from OpenSTA on the routed netlist with
the tone's own switching activity. The datasheet, `doc/datasheet.rst`,
gives the characteristics with their runs, the trim, the area and the plots.

## CI time

The table gives each bench's cost in the clean-clone run of `bash .ci/run` on
a31333d, summed over its runs as the wall time of each run folder (first to
last file written), with one ngspice thread a run and the three
configurations side by side on 8 cores (the macro's on six, the drawn
blocks' on two each). A model or tone run starts up to four block runs at
once, which the sum does not count apart. That run took 40.2 minutes in all,
against the specification's 30-minute aim and a target of at most
100 core-minutes, so the aim is missed and a 2-core machine would take about
two hours. The simulated times are those of the decks, which that commit did
not change.

| Bench | Runs | Whole-circuit simulated µs | Core-minutes | Longest run (min) |
|---|---|---|---|---|
| trim | 15 | 1,606 | 77.0 | 7.4 |
| tone (with block runs) | 3 | 329 | 30.3 | 10.8 |
| ramp | 3 | 350 | 30.6 | 10.4 |
| model (10 samples at tt, nominal at three corners) | 13 | | 31.6 | 2.8 |
| powerup | 3 | 284 | 15.4 | 6.0 |
| powerup_noclock | 3 | 152 | 4.8 | 2.4 |
| stab | 3 | | 2.4 | 0.8 |
| flow, logic | 2 | | 2.1 | 2.0 |
| cells (drawn core, 10 samples at each corner) | 30 | | 43.6 | 3.6 |
| opamp_stab (drawn op-amp) | 3 | | 0.7 | 0.4 |
| Total | | 2,721 | 238.5 | |

The trim's runs at the supply and temperature extremes now make the tester's
code from one run at 1.2 V and 27 C and measure only their own slopes, which
took its simulated time from 2,763 µs to 1,606 µs. The tone records at
20 ns and the ramp at 10 ns (the print step record). What holds the rest is
the number of whole-circuit runs that the rows ask for (27 at about 2 to
11 minutes each), the model's block runs, which now drive the array through
the co-simulated logic, and the drawn core's 30 mismatch runs.

## Current-cell core

The matched core, `elaramp_cells`, holds the 64 N and 64 P unit stacks (unit
and cascode, each stack with its own middle net), the edge dummies and the
steering switches. `layout/elaramp_cells.py` draws it from the kit's PCells.
The N units stand in one row of 67 columns and the P units in three rows of
23, and every bit's units are placed symmetrically about the centre of their
array. Four substrate-tie strips stand between N columns, symmetric about the
centre, so that no part of an N stack lies more than 20 µm from a tie, as the
kit's latch-up rule LU.b asks. The drawn core is 216.49 µm by 122.90 µm
(26,606 µm²). Its own configuration, `signoff/elaramp_cells.toml`, judges
DRC, LVS and the bit 4 P to N current ratio over ten mismatch samples at each
corner.
`make check-layout` checks that each bit's centroid lies on its array's
centre, which LVS cannot see.

![Drawn core](doc/elaramp_cells.png)

## Integrator op-amp

The op-amp `elaramp_opamp` is drawn by `layout/elaramp_opamp.py` from the
kit's PCells. The input pair stands in one row as dummy, A, B, B, A, dummy,
each side split into two 10 µm halves. The PMOS row holds the mirror load in
4 µm halves (A, B, B, A) between two groups of six output units. The six
sink units, the tail and the bias diode fill two NMOS rows, placed
point-symmetric about their centre. A ptap ring surrounds the NMOS rows and
an ntap ring the PMOS row in its well. The nulling resistor and the 43.95 µm
Miller capacitor stand beside the vertical of the first stage's output. The
drawn op-amp is 141.61 µm by 63.24 µm (8,955 µm²), with 382 fF of wiring
capacitance in its extraction. Its own configuration,
`signoff/elaramp_opamp.toml`, judges DRC, LVS and the loop phase margin of
the op-amp alone with an ideal 10 pF feedback capacitor into 10 pF (bench
`bench/opamp_stab.sp`, at least 55° at every corner), and plants an open
via at the nulling resistor's head, which LVS must catch. Every bench of
`signoff/elaramp.toml` simulates the op-amp extracted.

![Drawn op-amp](doc/elaramp_opamp.png)

## Running it

Two commands do all the set-up on a fresh machine. The first runs the main
job, the test tone at the typical corner. The second builds the logic and
passes the tests; it is the command that CI calls, before it runs the whole
sign-off.

```
make tone
make test
```

`make signoff` runs the whole sign-off, `signoff run` on each configuration
in `signoff/`, all at once, and prints each one's log after it ends. `make layout` draws the core into `build/layout/`.
`make ramp-mismatch`, `make trim-mismatch` and `make crossings` run the
longer sweeps outside CI and write their records to `doc/`. `make plots`
redraws the datasheet's plots from a sign-off run's folder (it installs
matplotlib for itself), and `make check-model` runs the model's tests.
The project needs the `signoff` tool, ngspice 45 with d_cosim and Icarus
Verilog, Icarus Verilog 13, Magic, Netgen, Yosys, OpenROAD with OpenSTA and
the OpenROAD flow scripts under `$FLOW_HOME`, KLayout's Python module (as
`$PYTHON_EXE`), Python 3 with NumPy and pytest, and the IHP SG13G2 kit under
`$PDK_ROOT`. The last line of a signoff run is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list, `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda, vddd | supply | 1.08 V to 1.32 V, analog and logic |
| vss | ground | common ground |
| clk | input | 1 MHz clock, code taken on the rising edge |
| rst_n | input | asynchronous reset to mid-code, active low, 100 ns or longer; at power-up until the supplies and iref are valid |
| code[7:0] | input | offset binary, 128 is mid-scale |
| trim[4:0] | input | capacitor trim code, 16 nominal |
| leak_en | input | high closes the leak switch |
| iref | input | 0.5 µA into the pin, from a source of at least 1 GΩ |
| vcm | input | common level, 0.6 V at every supply, at most 10 kΩ source, carries no current |
| vdump | input | 0.6 V from its own source of at most 1 kΩ, carries up to 0.7 µA |
| out | output | 0.46 V to 0.74 V into 10 pF |
| ovf | output | high for each clock whose step was limited |

## Operating rules

At power-up, `rst_n` must stay low with `clk` running until the supplies and
iref are valid; the `powerup` bench raises the supplies and iref from zero
over 10 µs and `rst_n` at 12 µs. A power-up timer in the bias block drives
the start-up devices from the supplies' rise until `clear` first falls, and
never in a later reset. Full steps are then within 1 LSB from 54.5 µs after
the supplies start at tt and slow and from 46.5 µs at fast (powerup bench,
array core extracted, CI run on e9a9f07); a step before that is off by up
to 9.4 LSB. The circuit needs about 55 µs to wake, where a microcontroller
DAC often wakes in about 10 µs. Supplies slower than 10 µs were not run.

The code must stay constant for at least six rising edges of `clk` before the
clock is stopped, because a stopped clock holds the last registered step and
its current, and a full-scale jump takes five edges to deliver and a sixth to
register a zero step. After `rst_n` rises, the output is held at vcm through
the clear switch for ten clocks, two for the reset synchroniser and eight
more so that even a 100 ns reset pulse returns the integrator to vcm, and the
first code is taken on the eleventh rising edge.

## Trim

The production trim is `python/elaramp/trim.py`. With the leak off it steps
+16 codes for four clocks from mid-code, idles four clocks, steps -16 codes
for four clocks and idles four more. Each slope is the settled change over
64 codes. The capacitor code is set from the mean of the two slopes, and the
slopes are measured again at that code.

A part is trimmed on the tester with `python3 -m elaramp.trim`, run from
`python/`. Each measurement is a text file with a line `code N`, giving the
capacitor code it was taken at, and a line `levels START TOP END`, giving the
settled output in volts before the +16 phase, between the phases and after
the -16 phase. Blank lines and text after `#` are ignored. The part is first
measured at code 16, and `--start FILE` prints the code to program. After the
part has been measured again at that code, `--start FILE --trimmed FILE` also
prints the slopes there, and fails if the second file was taken at another
code. The command exits with 1 for a part that cannot be trimmed (a step of
one sign swapped or wrong in size, or a slope the bank cannot reach) and
with 2 for a measurement that cannot be read.

| Result | Meaning |
|---|---|
| trim_code | capacitor code to program |
| start_code | code of the start measurement |
| start_rising_error_pct, start_falling_error_pct | slope errors against 1.10 mV per code at the start code (%) |
| trimmed_rising_error_pct, trimmed_falling_error_pct | the same at the chosen code, with `--trimmed` only |

## Model

`model/elaramp_model.sv` is a real-number model of the macro for Icarus
Verilog. It instantiates the differentiator's RTL unchanged and integrates
the small-signal state equations of the integrator (sum node, output, the
op-amp's first stage and its Miller branch) with the trapezoidal rule at a
fixed step of 1/64 of a clock. Its parameters come from block runs at
the bench's own corner and mismatch sample, made by `bench/blocks.py`. An
array transient, driven from codes on the pins through the macro's own clock
input, co-simulated logic and output cells with `sum` held at vcm, gives each
bit's current and switching charge for either sign and each side's delay
(the centroid of its pulses from the nominal clock edge). An AC run of the capacitor bank and
leak gives the capacitance at the trim code and the leak and clear
conductances, and an AC run of the closed integrator with a current into
`sum` gives the op-amp's values by a least-squares fit
(`python/elaramp/loop.py`). The fit must follow the AC run within 0.5 dB and
5 degrees from 100 Hz to 100 MHz, or the bench fails. The `model` bench runs
the model over 8192 clocks of the test tone after 1024 clocks of rise and
prints the SNDR from DC to fclk/2, with the model's noise, and the output
noise in µV rms beside it. The `tone` bench runs the same block runs and the
model on its own record, and prints the model's first image beside the
transistors'. It also compares the two outputs sample by sample, 64 instants
a clock over the record, as the rms of model less transistors under the
tone's rms (`model_difference_db`). Only each record's mean is removed, and
no delay or gain is fitted, so an ideal first-order hold, a model with its
output load dropped and a model with one bit 10 % off each fail that row
(`doc/model_difference.rst`). `make check-model` runs the model's tests, one
of which holds its first image to the loop equations in the frequency
domain.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the model's noise is an estimate from `.noise` runs of the
static circuit. A noise block run at the bench's corner and sample
(`bench/blocks_noise.sp`) refers the output noise to a current into `sum`
with no unit steered there, and with 7 and 21 units of either side steered
there. The difference splits into each unit's own noise and the noise of the
bias line that all units of a side share. The model adds a Gaussian current
into `sum` shaped to these densities, scaled clock by clock by the units that
the step steers to `sum`, and seeded by the mismatch sample. The tone
bench's model runs without it, because the transistors it is compared with
carry none. `doc/model_noise.rst` gives the parts of the noise and the ten
samples' figures.

## Logic

The differentiator `rtl/elaramp_diff.sv` is checked by the `logic` bench, a
self-checking testbench around the model in Icarus
(`bench/logic/elaramp_diff_tb.sv`) and a reset test that runs the RTL from
power-up and counts outputs that are unknown at any clock edge after reset
(`bench/logic/elaramp_diff_reset_tb.sv`). The `flow` bench runs the stock
OpenROAD flow scripts for ihp-sg13g2 on the differentiator with
`tclsh flow/run.tcl FOLDER`, at the slow and fast Liberty with a 5% derate
(`flow/config.mk`, `flow/constraint.sdc`), and reports routing and antenna
violations and the worst setup, hold, recovery and removal slack. The tone
bench runs the same flow, simulates the routed netlist in Icarus with the
tone's codes and gives the activity to OpenSTA for the logic's power.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, the array's parent `elaramp_array.sp` and the macro `elaramp.sp`. `spice/elaramp.sp` names the array's netlist and the differentiator's image (`build/elaramp_diff.vvp`, made by `make`) through `$ROOT`, which must be replaced in the text by the project's root before ngspice reads it. ngspice does not expand it in d_cosim's arguments, and with the image missing d_cosim only warns and the logic stays in reset. |
| layout/ | the scripts that draw the current-cell core and the op-amp |
| rtl/ | the differentiator and its d_cosim wrapper |
| model/ | the real-number model and its driver for runs |
| flow/ | the OpenROAD flow configuration, constraints and scripts |
| bench/ | ngspice decks and the command benches' scripts |
| python/elaramp/ | measurement and the production trim, tests in python/tests/ |
| signoff/ | configurations, the copied limits, pending list |
| tests/ | bench stimuli and the model's nominal parameters in cases/, planted faults in faults/ |
| doc/ | design review, design failure notes, bench notes, sweep records, attempts |
