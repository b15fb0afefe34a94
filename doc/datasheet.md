# idac8 datasheet

idac8 is an 8-bit, 50 MS/s current-steering DAC hard macro for IHP SG13G2. It uses sg13_lv MOS devices only and runs from 1.2 V. Each code steers 2.5 uA per LSB between two outputs, so ioutp carries code x 2.5 uA and ioutn carries the rest of the 637.5 uA full scale. The four MSBs drive 15 thermometer segments of 16 unit sources, and the four LSBs drive binary groups of 8, 4, 2 and 1 units. Every unit is a cascoded PMOS source.

A monitoring-bias loop holds all 255 units to a trimmed reference current as the outputs move. A replica unit has its drain held at the sensed common node of an active segment, and a folded-cascode OTA compares the replica current with the reference and drives the shared source gates. You set the full scale once per part with a 6-bit trim code, which the tester procedure below computes from one measurement.

## Pins

The ports are listed in the order of the `idac8` subcircuit.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | analog | 1.2 V supply of the array, bias and drivers |
| vss | supply | analog | ground of the array, bias and drivers |
| vddd | supply | logic | 1.2 V supply of the standard cells |
| vssd | supply | logic | ground of the standard cells |
| d0 to d7 | input | logic | code, straight binary (d0 is the LSB), taken on the rising edge of clk |
| clk | input | logic | sample clock, 50 MHz |
| en | input | logic and analog | high to run. Low turns the bias off, clears the retiming register and leaves both outputs without current |
| vref | input | analog | 0.6 V reference, a gate input that draws no DC current |
| trim0 to trim5 | input | analog | full-scale trim code, static, trim0 is the LSB. Code 32 is nominal |
| ioutp | output | analog | code x 2.5 uA |
| ioutn | output | analog | (255 - code) x 2.5 uA |

A new code reaches the outputs one clock after it is taken.

## Operating conditions

| Condition | Value |
|---|---|
| Supply (vdd and vddd) | 1.2 V nominal, 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Reference (vref) | 0.6 V, driven through 1 kOhm in the testbenches |
| Load, each output | 500 ohm in parallel with 2 pF to ground, outside the macro |
| Output compliance | 0 to 0.32 V on each output |
| Clock | 50 MHz, one code per rising edge |
| Full scale | 637.5 uA after trim, 2.5 uA per LSB |

The bias starts once en is asserted and vdd is up. Wait for the start-up time of the results table before you use the outputs.

## Results

Every row of the specification is listed below, with the project row fs_supply and the drawn core's row core_inl. Each row gives its value at the corner where it is worst, that is the largest value of a row with an upper limit and the smallest of a row with a lower limit. A row without a limit is reported with its range. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with worst-case passives at the slow corners and best-case passives at the fast one. Rows with a trim code or mismatch samples name the sample in the corner column.

The source column tells you what was simulated:

| Source | Meaning |
|---|---|
| extracted core, other blocks schematic | idac8_core from its extracted layout (capacitance only), the bias, drivers, switches and logic from their schematics |
| schematic | every block of the testbench from its schematic |
| model (parameters from block simulations at the same corner) | the Python error model, with its parameters taken from block simulations at the same corner in the same run |
| model against transistors | the model's SFDR against the transistor sine, both at tt in one run |
| RTL and gate netlist | the logic testbench on the RTL and on the synthesised gate netlist |
| routed logic | the logic block after place and route, at the flow's own slow and fast Liberty corners |

A status of open means that the row is listed as open work, with the reason given.

<!-- begin generated run: written by scripts/datasheet.py from a sign-off run, do not edit by hand -->
Not generated yet.
<!-- end generated run -->

<!-- begin generated rows: written by scripts/datasheet.py from a sign-off run, do not edit by hand -->
Not generated yet.
<!-- end generated rows -->

### What core_inl covers

core_inl simulates the drawn core alone from its extracted layout into the schematic switches and 500 ohm loads, at trim 32 with no mismatch. Because the extraction holds capacitance only and the testbench applies no gradient, the row confirms the drawn devices and their connections. It does not show the gradient cancellation of the common-centroid placement, which is checked by the layout script's own placement check against a set of linear, bowl and saddle gradients.

### Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient run. The noise figures below are therefore estimates from a .noise analysis at one held code, and they are not a measurement of the clocked circuit.

## Error model

Long records, linearity yield under mismatch and the spectra at every corner come from the error model. It takes its parameters from block simulations at each corner and adds unit mismatch, finite output resistance, the output pole with the switching delay, the charge of each switched unit, the walk of vg after a tap step and the thermal noise estimate. The first table gives its parameters and figures per corner. The second gives the complex term of each mechanism in the third harmonic (bin 39) and the fifth (bin 63) of the test sine, against the signal. The quantization term includes the output pole and delay, each mechanism term is that mechanism alone added to quantization, less quantization, and the total is the whole model. The third table compares the model with the transistor sine at tt.

<!-- begin generated model: written by scripts/datasheet.py from a sign-off run, do not edit by hand -->
Not generated yet.
<!-- end generated model -->

## Trim procedure

The full scale depends on the sheet resistance of the bias resistor, so every part must be trimmed once on the tester at 27 C and 1.2 V. The trim mirror scales the reference by (126 + code) / 158, so code 0 gives 0.80 and code 63 gives 1.20 of the code 32 value, in steps of about 0.63 %. The procedure is implemented in the Python module `idac8.trim` and runs as follows:

1. Apply trim code 32 and hold code 255 on d0 to d7.
2. Measure the full-scale current. The reading must be a finite current with its unit (A, mA, uA or nA) between 300 and 1300 uA.
3. Compute the code as round(158 x 637.5 uA / I32) - 126, where I32 is the reading, and clamp it to 0 to 63.
4. Apply the code and measure again. The part passes when the full scale is within 1 % of 637.5 uA.

A garbled reading, one without a unit, or one that is not finite or lies outside 300 to 1300 uA stops the procedure with an error before the computed code is applied. The clamp lets a part just outside the nominal range pass on its verification. For example, a part that reads 530 uA at code 32 gets code 63 and then reads 634 uA, which passes. A part further out fails at verification.

## Plots

<!-- begin generated plots: written by scripts/datasheet.py from a sign-off run, do not edit by hand -->
Not generated yet.
<!-- end generated plots -->

The layout of the drawn core, drawn by `scripts/plot_core_layout.py` from the GDS written by `make layout`:

![Layout of idac8_core](core_layout.png)

## Regenerating this datasheet

The tables and plots above are written by `scripts/datasheet.py` from the outputs of a sign-off run. To regenerate them, run both configurations and then the script:

```
signoff run signoff/idac8.toml
signoff run signoff/idac8_core.toml
make datasheet
```

To compare the committed tables with the run without writing anything, use `make datasheet-check`. It exits non-zero and prints every difference if a value differs from the run by more than its printed rounding or 1 %, if a row of the run is missing, or if an input is missing or garbled.
