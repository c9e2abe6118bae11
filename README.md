# elaramp

elaramp is an 8-bit, 1 MS/s first-order-hold waveform DAC, a hard macro on IHP
SG13G2 for a low-power microcontroller. A digital differentiator turns each new
code into a signed step of at most 63 codes. The step steers binary-weighted
11 nA current cells into the summing node of a Miller integrator, so the
output joins consecutive samples by ramps and its images fall as
(sin x/x)², 59.6 dB under the tone for the first image of a tone at fclk/32.
A 4.8 MΩ leak resistor across the integrating capacitor holds the output's
mean at vcm, so the DAC is AC-coupled above about 3.3 kHz. No reconstruction
filter is needed, and the macro draws about 7 µW without its logic.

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

The figures below come from the schematic, with every analog block as
transistors and the differentiator co-simulated from its RTL, in the whole
sign-off run (`signoff run signoff/elaramp.toml`) of this revision. None is
from the model or an extracted layout yet. Slope error is the worse of the two
signs over the four supply and temperature extremes of each corner.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Ramp error, settled levels (LSB) | at most 1.0 | 0.34 | 0.26 | 0.79 | ramp |
| First image, fclk - fout (dBc) | at most -50, stretch -56 | -58.6 | -58.4 | -59.0 | tone |
| Slope error after trim (%) | at most 1.5 | 0.55 | 0.31 | 0.35 | trim |
| Slope error before trim (%) | printed | 0.55 | 9.6 | 10.5 | trim |
| Trim code chosen | | 16 | 6 | 27 | trim |
| Damped-integration corner (kHz) | 2 to 6 | 3.30 | 2.49 | 4.89 | trim |
| Integrator phase margin, codes 0 and 31 (deg) | at least 55 | 71.1 | 75.0 | 66.8 | stab |
| Loop crossing, code 0 (kHz) | | 342 | 336 | 345 | stab |
| Power during the tone (µW) | at most 25, stretch 12 | 7.0 | | | tone |

The power counts both supply pins, iref times vdd and the power exchanged
with vcm and vdump, but not yet the logic's own share, which is to come from
OpenSTA on the synthesised netlist. The SNDR on the model, the model's
agreement with the transistors, the logic bench and the flow are not built
yet and are on the pending list.

## Running it

Two commands do all the set-up on a fresh machine. The first runs the main
job, the test tone at the typical corner. The second builds the logic and
passes the tests; it is the command that CI calls, before it runs the whole
sign-off.

```
make tone
make test
```

`make signoff` runs the whole sign-off, `signoff run signoff/elaramp.toml`.
The project needs the `signoff` tool, ngspice 45 with d_cosim and Icarus
Verilog, Icarus Verilog, Python 3 with NumPy and pytest, and the IHP SG13G2
kit under `$PDK_ROOT`. The last line of a signoff run is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list, `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda, vddd | supply | 1.08 V to 1.32 V, analog and logic |
| vss | ground | common ground |
| clk | input | 1 MHz clock, code taken on the rising edge |
| rst_n | input | asynchronous reset to mid-code, active low, 100 ns or longer |
| code[7:0] | input | offset binary, 128 is mid-scale |
| trim[4:0] | input | capacitor trim code, 16 nominal |
| leak_en | input | high closes the leak switch |
| iref | input | 0.5 µA into the pin, from a source of at least 1 GΩ |
| vcm | input | common level, 0.6 V at every supply, at most 10 kΩ source, carries no current |
| vdump | input | 0.6 V from its own source of at most 1 kΩ, carries up to 0.7 µA |
| out | output | 0.46 V to 0.74 V into 10 pF |
| ovf | output | high for each clock whose step was limited |

## Operating rules

The code must stay constant for at least six rising edges of `clk` before the
clock is stopped, because a stopped clock holds the last registered step and
its current, and a full-scale jump takes five edges to deliver and a sixth to
register a zero step. `rst_n` must be low at power-up until `clk` runs. After
`rst_n` rises, the output is held at vcm through the clear switch for ten
clocks, two for the reset synchroniser and eight more so that even a 100 ns
reset pulse returns the integrator to vcm, and the first code is taken on the
eleventh rising edge.

## Trim

The production trim is `python/elaramp/trim.py`. With the leak off it steps
+16 codes for four clocks from mid-code, idles four clocks, steps -16 codes
for four clocks and idles four more. Each slope is the settled change over
64 codes. The capacitor code is set from the mean of the two slopes, and the
slopes are measured again at that code.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the macro `elaramp.sp` |
| rtl/ | the differentiator and its d_cosim wrapper |
| bench/ | ngspice decks and the command benches' scripts |
| python/elaramp/ | measurement and the production trim, tests in python/tests/ |
| signoff/ | configuration, the copied limits, pending list |
| tests/ | bench stimuli in cases/, planted faults in faults/ |
| doc/ | design review, design failure notes |
