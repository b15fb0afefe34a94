# idac8

idac8 is an 8-bit, 50 MS/s current-steering DAC hard macro for a microcontroller, on IHP SG13G2 with sg13_lv MOS devices only. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) and steers 2.5 uA per LSB between two outputs, 637.5 uA at full scale, into 500 ohm in parallel with 2 pF on each side. Every unit is a cascoded PMOS source. A monitoring-bias loop holds all 255 units to a trimmed reference current: a replica unit has its drain held at the sensed common node of an active segment, and one folded-cascode OTA compares the replica current with the reference and drives the shared source gates. The full scale has a 6-bit production trim.

The core (the 255 units with their cascodes, the replica, the OTA, the reference sink, rs and the start-up) is drawn in Magic Tcl from the kit's device generators in a 16 x 16 common-centroid array. Every bench of the macro simulates its extracted netlist. The bias, drivers, switches and logic are simulated as schematics.

## Block diagram

```
  d0..d7 clk en             vref trim0..5 en
       |                        |     |
  +----v--------------+   +-----v-----v----------------------+
  | idac8_logic       |   | idac8_bias                       |
  | 4-to-15 decoder,  |   | V-to-I (OTA, rppd R0, PMOS),     |
  | 19-bit retiming   |   | 6-bit trim mirror, start-up,     |
  | register          |   | iref, ibias, vcas, vsw           |
  +----+--------------+   +----+----------+----------+-------+
       | t0..t14 b0..b3        | vsw      | vcas     | iref, ibias
  +----v--------------+        |     +----v----------v-------------------+
  | idac8_driver x19  |<-------+     | idac8_core (drawn)                |
  | make before break |              | 255 array units + replica,        |
  +----+--------------+              | idac8_ota drives vg, rs, sink,    |
       | gp, gn x19                  | vg start-up                       |
  +----v--------------+  c0..c18     +----+------------------------------+
  | idac8_switch x19  |<-----------------+   (segment nodes; c7 is the tap)
  +----+---------+----+
       |         |
     ioutp     ioutn      500 ohm || 2 pF each, outside the macro
```

## Results

All figures below come from `signoff run signoff/idac8.toml` on commit 411ad42 and `signoff run signoff/idac8_core.toml` on commit b4dc753, run on this 8-core machine (both ended SIGNOFF PASS). The core and its deck have not changed between them. After 411ad42 the loop deck was split into one run for each code and the start-up mismatch deck changed; CI compares the datasheet's tables with its own run (`make datasheet-check`). idac8_core is simulated from its extracted layout (Magic, capacitance only), and the other blocks from their schematics, with the kit's typical and corner models. Sampled rows use fixed mismatch seeds. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with worst-case passives at the slow corners and best-case at the fast one. top, loop, startup, compliance and drift run at the trim code that the tester procedure picks for the corner's process at 27 C and 1.2 V. The model rows come from the error model, whose parameters come from block simulations at the same corner in the same run (extracted core, schematic unit). `doc/datasheet.md` gives every row with its source, and the model's parameters per corner.

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical (code error of ioutp - ioutn, whole circuit) | at most 0.5 LSB | 0.029 LSB | tt | extracted core | met |
| function (code error of ioutp - ioutn, whole circuit) | at most 0.5 LSB | 0.030 LSB | worst of 4 corners (ss_hot) | extracted core | met |
| settling (full-scale step) | at most 15 ns | 8.39 ns | worst of 4 corners (ss_hot) | extracted core | met |
| inl (static, no mismatch) | at most 0.25 LSB | 0.029 LSB | worst of 4 corners (ff_cold) | extracted core | met |
| core_inl (drawn core alone) | at most 0.25 LSB | 0.0016 LSB | worst of 4 corners (ff_cold) | extracted core | met |
| linearity_yield (INL and DNL within 0.5 LSB, 10,000 arrays) | at least 99 % | 100 % | ss_cold | model | met |
| monotonic (10,000 arrays) | 100 % | 100 % | ss_cold | model | met |
| fs_regulation (0 to 0.32 V, after trim) | at most 0.05 % | 0.00002 % | ss_hot | extracted core | met |
| sfdr (of ioutp - ioutn, 13 cycles in 128 samples) | at least 50 dB | 57.9 dB | tt | extracted core | met |
| sfdr_model (the same sine) | at least 50 dB | 56.5 dB | worst of 4 corners (ss_hot) | model | met |
| model_agreement (model against transistor SFDR) | at most 3 dB | 1.40 dB | tt | model and extracted core | met |
| power (50 MS/s sine) | at most 2.4 mW | 0.94 mW | tt | extracted core | met |
| trimmed_fs (10 seeds per process) | at most 1 % | 0.46 % | worst of tt, ss_cold, ff_cold at 27 C, 1.2 V (ff_cold) | extracted core | met |
| untrimmed_fs (reported) | none | -11.1 to +17.1 % | tt, ss_cold, ff_cold, 10 seeds each | extracted core | reported |
| unit_sigma (40 seeds) | none | 0.75 % | ss_cold | schematic unit | reported |
| fs_drift (after one trim at 27 C, without mismatch) | at most 2 % | 0.80 % | worst of tt, ss_cold, ff_cold (ss_cold) | extracted core | stretch, met |
| fs_supply (project row, trimmed full scale against supply) | at most 0.2 % | 0.13 % | worst of tt, ss_cold, ff_cold (ss_cold) | extracted core | met |
| loop_stability (monitoring loop) | at least 45 deg | 66.4 deg | worst of 4 corners (ss_cold) | extracted core | met |
| bias_stability (V-to-I loop) | at least 45 deg | 69.7 deg | worst of 4 corners (ss_cold) | schematic bias | met |
| vsw_stability (vsw regulator, idle and loaded) | at least 45 deg | 51.5 deg | worst of 4 corners (ff_cold, loaded) | schematic bias and drivers | met |
| startup (enable and supply ramp) | at most 20 us | 9.9 us | worst of 4 corners (tt) | extracted core | met |
| startup_kickb, startup_pull, startup_release (project rows) | 0.1 V, 1 nA, 0.01 % | 0.4 uV, 0.020 nA, 0.0000000016 % | worst of 4 corners | extracted core | met |
| DRC and LVS of idac8_core | zero errors, match | no violation, LVS match | | drawn core | met |
| bias_loop (idac8_bias.toml) | at least 45 deg | 69.7 deg on the schematic | worst of 4 corners | schematic bias | open: the bias is not drawn yet |
| steering_settling (idac8_steering.toml) | at most 15 ns | not measured | | | open: the column is not built yet |
| logic_bench (RTL in Verilator, gate netlist in Icarus) | 0 failures | 0 | once | RTL and Yosys netlist | met |
| logic_reset (Icarus, flops start at x) | 0 unknown outputs | 0 | once | Yosys netlist | met |
| flow_setup (OpenROAD flow, 50 MHz, 5 % derate) | at least 0 ns | 5.08 ns | slow Liberty corner | routed logic | met |
| flow_hold | at least 0 ns | 0.132 ns | fast Liberty corner | routed logic | met |
| flow_violations | 0 | 0 | | routed logic | met |

The error model's switched-charge term in bin 39 of the test sine is above the share that the SFDR budget gives each mechanism, and its INL spread at ss_cold is below that of 40 mismatch samples of the drawn core, which traces to its 40-seed unit sigma. Both are listed in `signoff/pending` and described in `doc/model.rst`.

The planted faults are caught in the same run: `no_vg_startup` by startup, `unit_m1_slip` by linearity_yield at ss_cold, `logic_decoder_slip` by logic_bench, and, in `signoff/idac8_core.toml`, `core_unit_slip` by LVS.

"Extracted core" means that idac8_core came from its extracted layout and the other blocks of the bench from their schematics.

Cases outside the four corners are in `doc/crossings.rst`. At ff, 85 C and 1.08 V the top bench's code error is 0.079 LSB against 0.029 to 0.030 LSB at the corners and the 0.05 LSB that the design aims at, and 35 of the 200 start-up mismatch samples give no figure, because an operating point does not converge (the other 165 start within the limit). Both are listed in `signoff/pending`.

![Full-scale steps](doc/top_steps.png)

![Transfer curve and static INL](doc/static_inl.png)

![Test sine, transistors and model](doc/sine_spectra.png)

## Quick start

On a fresh machine with the tools below, build everything and run the whole circuit at the typical corner:

```
make top
```

It installs the Python packages on its first run, synthesises the logic, draws the core, and then runs the top bench at tt for about 6 minutes, printing the elapsed minutes while it runs. The output is kept in `build/top.log`.

Run the tests (measurements, trim procedure, bench commands and the placement check). The Python packages are installed first if they are missing:

```
make test
```

The full sign-off, which CI runs, is `bash .ci/run`. It installs the Python packages, builds from source, runs the tests, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`.

## Sign-off

The project needs `signoff`, the installed sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has misses, and every one of them is listed with its reason in `signoff/pending`, which CI prints. Those rows, and the parts of the specification that are not built yet, are the open work.

| Configuration | Kind | What it checks |
|---|---|---|
| `signoff/idac8.toml` | models | every row of the specification on the whole macro at its four corners, the error model's rows, the logic bench and flow, the project row `fs_supply`, and the planted faults `no_vg_startup`, `unit_m1_slip` and `logic_decoder_slip` |
| `signoff/idac8_core.toml` | analog | DRC with the kit's KLayout deck, LVS with Magic and Netgen, the extracted core's static INL (`core_inl`) at the four corners, and the planted layout fault `core_unit_slip` |
| `signoff/idac8_bias.toml` | analog | the bias on its own, `bias_loop` at the four corners; the bias is not drawn yet, so the row runs on its schematic and stays listed as open |
| `signoff/idac8_steering.toml` | analog | the steering column on its own, `steering_settling`; the column, its layout and its bench are not built yet and are listed as open |

The limits files are byte-equal copies of the locked limits and are never edited here. `signoff/idac8.toml` adds rows of the project's own. `fs_supply` holds the trimmed full scale within 0.2 % (half an LSB) of its 1.2 V value at 1.08 and 1.32 V. `startup_kickb`, `startup_pull` and `startup_release` hold the release of the vg start-up once the loop runs: kickb within 0.1 V of vdd and the pull-down's current under 1 nA at the reference and at the end of each start-up case, and the full scale within 0.01 % of its value with the pull-down's gate held at vdd.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | sg13_lv MOS, rppd and cparasitic models, sg13g2_stdcell, Magic device generators, KLayout DRC deck |
| Yosys with read_slang | synthesis of `rtl/idac8_logic.sv` |
| Icarus Verilog 13 | gate-level half of the logic bench and the reset test (`python3 -m idac8.logic`) |
| Verilator 5 | RTL half of the logic bench |
| OpenROAD flow scripts (`$FLOW_HOME`, platform ihp-sg13g2) | place and route of idac8_logic at the slow and fast Liberty corners (`python3 -m idac8.flow`, `make flow`) |
| Magic 8.3 | drawing and extraction of the core (`make layout`, and signoff's extraction) |
| Netgen | LVS of the core, run by signoff |
| KLayout | DRC of the core, run by signoff; its Python module adds EXTBlock over rs and draws `doc/core_layout.png` |
| signoff | the sign-off |
| Python 3.11 with numpy, scipy, matplotlib, pytest and klayout | measurements, trim procedure, error model, datasheet script, tests (`requirements.txt`, installed by `make requirements`) |

## Cells

| Cell | File | Contents |
|---|---|---|
| idac8 | `cells/idac8.spice` | top level: `idac8_logic` and `idac8_analog`, with both loops closed |
| idac8_analog | `cells/idac8.spice` | bias, core and steering column with estimated wire loads (`cparasitic`) on the nets between blocks; vgo/vg and bvo/bvg are separate ports so that benches can break the loops |
| idac8_logic | `rtl/idac8_logic.sv` | decoder and 19-bit retiming register; `make` synthesises it onto sg13g2_stdcell and writes `build/logic/idac8_logic.spice` |
| idac8_steering | `cells/idac8_steering.spice` | the 19 drivers and switch pairs; every slice has the segment's driver, and each binary slice's gates also carry a dummy switch pair on its own c that makes up the 16 units, so every gate has the same load and edge |
| idac8_driver | `cells/idac8_driver.spice` | complementary gate drive from 0 V to vsw that makes before it breaks |
| idac8_switch | `cells/idac8_switch.spice` | PMOS pair per segment, one 1 um finger per unit, bulk on c |
| idac8_unit | `cells/idac8_unit.spice` | M1 source 4.6u/2.3u, M2 cascode 6u/0.4u |
| idac8_ota | `cells/idac8_ota.spice` | folded-cascode OTA of the monitoring loop, NMOS input pair |
| idac8_core | `cells/idac8_core.spice`, `layout/idac8_core.tcl` | 256 units, OTA, rs and its copy on the inverting input, reference sink, vg start-up; the netlist is written by `scripts/write_core.py`, the layout by `make layout` |
| idac8_bias | `cells/idac8_bias.spice` | V-to-I (I0 = vref / 60 kOhm), cascoded trim mirror with six `idac8_trim_bit` switches that break before they make, start-up, vcas with 10 pF to vdd, vsw regulator; bvo/bvg and xy/xg are separate ports so that benches can break the V-to-I and vsw loops |

## Layout of the core

`make layout` runs `layout/idac8_core.tcl` in batch Magic and writes `build/layout/idac8_core.gds` in a few seconds. The core is 131.4 x 408.6 um (53,200 um2 in the sign-off report).

The 256 units fill a 16 x 16 array inside a ring of 68 dummy units whose every terminal, the node between M1 and M2 too, is tied to vdd. The segments follow the Latin square L(r, c) = (5 r + 13 c) mod 16. The sixteenth symbol (15) holds the binary groups in point-symmetric pairs, with c18 and the replica on the two cells nearest the centre. `layout/placement.tcl` picks that square as the one with the smallest worst endpoint INL over a gradient set of eight 1 % linear gradients, a 1 % bowl and a 1 % saddle (0.0197 LSB, against a limit of 0.05 LSB). The anti-diagonal square gives 0.125 LSB, and `tests/test_placement.py` checks that it fails. Because Magic extracts capacitance only, the `core_inl` row confirms the drawn devices and their connections, not the gradient cancellation.

The periphery (OTA, sink, rs and its copy, start-up, segment loads) sits below the array. Each unit drops a via to its own Metal2 segment track, and the tracks meet vertical Metal3 lines at the east edge, where c0 to c18, vg and vgo are labelled in one row. dr, ri and the OTA's nodes are kept apart from the segment lines there.

### Supply

vdd enters on an 8 um Metal5 bar over the lower dummy row, which is the vdd pin. A 2 um Metal5 strap rises from it over every column, and at every row each strap drops to the Metal1 rail through a stack of Via4 to Via1 arrays of four cuts each. The rows of the periphery that draw current (P on vdd, N1 and N2 on vss) are fed at the west end of their rails by 1.6 um Metal5 feeders and 3 x 3 via arrays. The vdd feeder hangs from the vdd bar, and the vss feeder rises from a 4 um Metal5 bar below the periphery, which is the vss pin. The bus columns of vdd and vss still tie the gates and segment loads on those nets. They also join the N1 and N2 rails beside the vss feeder, where they take an estimated 2 uA at most, which only lowers the drop.

Magic extracts capacitance only, so no simulated figure sees these paths. The script therefore works out its own table from the variables that draw them, prints it, and exits non-zero when a path breaks a limit, so `make layout` fails and no stream file is written. The rules are:

- Every wire and via array carries its largest DC current at no more than half of the kit's limit (SG13G2 Process Specification, section 2.15, 11 years at 105 C): 2 mA per um on Metal2 to Metal5 above 0.3 um and 0.6 mA at 0.2 to 0.3 um, 1 mA per um on Metal1 (0.36 mA up to 0.36 um), 0.4 mA per Via1 to Via4 cut and 0.3 mA per contact.
- A via array counts all of its cuts, because a cut's 20 ohm is far above the spreading resistance of the plates between the cuts. A source counts one contact.
- The drop from the pin to the farthest device is at most 5 mV. It uses the worst sheet resistance (135 mOhm per square on Metal1, 103 on Metal2 to Metal5, section 2.13) raised by its TC1 (3400 and 3500 ppm/K from 300 K, section 2.13) to 85 C, and the worst via and contact resistance (20 and 22 ohm, section 2.14), for which the kit gives no temperature coefficient.
- The currents are the largest that the core draws: trim 63 at ff_cold with code 255, where an operating point of the extracted core gives 858 uA in the 255 units, 18 uA of other vdd current and 28 uA of vss current. The table takes 3.4 uA a unit, 20 uA and 30 uA.
- Each path is worked alone with the whole current that it feeds, which bounds the drop of the meshed network. A pin bar carries its whole current over its whole length, as if fed at one end. A strap takes two units a row, one from each side, and its drop sums the current left in each row pitch.

The table as `make layout` prints it:

```
supply paths, current against 50 % of the kit's limit, drop at 85 C worst sheet
path       segment       layer    width um    squares         mA  % limit       mV
vdd array  pin bar       metal5       8.00    12.4 sq     0.8904     11.1    1.367
vdd array  strap         metal5       2.00   121.4 sq     0.1088      5.4    0.869
vdd array  strap array   via4            -     4 cuts     0.0068      0.8    0.034
vdd array  strap array   via3            -     4 cuts     0.0068      0.8    0.034
vdd array  strap array   via2            -     4 cuts     0.0068      0.8    0.034
vdd array  strap array   via1            -     4 cuts     0.0068      0.8    0.034
vdd array  row rail      metal1       0.60     4.9 sq     0.0068      2.3    0.005
vdd array  source tie    metal1       0.26     6.5 sq     0.0034      1.9    0.004
vdd array  source        contact         -      1 cut     0.0034      2.3    0.075
vdd P row  pin bar       metal5       8.00    12.4 sq     0.8904     11.1    1.367
vdd P row  feeder        metal5       1.60    14.4 sq     0.0200      1.2    0.036
vdd P row  feeder array  via4            -     9 cuts     0.0200      1.1    0.044
vdd P row  feeder array  via3            -     9 cuts     0.0200      1.1    0.044
vdd P row  feeder array  via2            -     9 cuts     0.0200      1.1    0.044
vdd P row  feeder array  via1            -     9 cuts     0.0200      1.1    0.044
vdd P row  row rail      metal1       0.60   144.3 sq     0.0200      6.7    0.467
vdd P row  source tie    metal1       0.26     3.1 sq     0.0200     11.1    0.010
vdd P row  source        contact         -      1 cut     0.0200     13.3    0.440
vss N1 row pin bar       metal5       4.00    24.8 sq     0.0300      0.8    0.092
vss N1 row feeder        metal5       1.60    62.3 sq     0.0300      1.9    0.232
vss N1 row feeder array  via4            -     9 cuts     0.0300      1.7    0.067
vss N1 row feeder array  via3            -     9 cuts     0.0300      1.7    0.067
vss N1 row feeder array  via2            -     9 cuts     0.0300      1.7    0.067
vss N1 row feeder array  via1            -     9 cuts     0.0300      1.7    0.067
vss N1 row row rail      metal1       0.60   135.8 sq     0.0300     10.0    0.659
vss N1 row source tie    metal1       0.26     3.1 sq     0.0300     16.7    0.015
vss N1 row source        contact         -      1 cut     0.0300     20.0    0.660
vss N2 row pin bar       metal5       4.00    24.8 sq     0.0300      0.8    0.092
vss N2 row feeder        metal5       1.60    48.9 sq     0.0300      1.9    0.182
vss N2 row feeder array  via4            -     9 cuts     0.0300      1.7    0.067
vss N2 row feeder array  via3            -     9 cuts     0.0300      1.7    0.067
vss N2 row feeder array  via2            -     9 cuts     0.0300      1.7    0.067
vss N2 row feeder array  via1            -     9 cuts     0.0300      1.7    0.067
vss N2 row row rail      metal1       0.60    87.5 sq     0.0300     10.0    0.424
vss N2 row source tie    metal1       0.26     3.1 sq     0.0300     16.7    0.015
vss N2 row source        contact         -      1 cut     0.0300     20.0    0.660
vdd array  drop 2.456 mV from the pin to the farthest device, limit 5.0 mV: pass
vdd P row  drop 2.498 mV from the pin to the farthest device, limit 5.0 mV: pass
vss N1 row drop 1.924 mV from the pin to the farthest device, limit 5.0 mV: pass
vss N2 row drop 1.640 mV from the pin to the farthest device, limit 5.0 mV: pass
```

![Core layout](doc/core_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V analog supply and ground |
| vddd, vssd | supply | 1.2 V logic supply and ground |
| d0 to d7 | input | code, straight binary, taken on the rising edge of clk |
| clk | input | 50 MHz clock |
| en | input | high to run; low turns the bias off, clears the register and leaves both outputs without current |
| vref | input | 0.6 V reference, a gate input |
| trim0 to trim5 | input | full-scale trim, static; code 32 is nominal |
| ioutp | output | code x 2.5 uA |
| ioutn | output | (255 - code) x 2.5 uA |

A code taken on a rising clock edge drives the outputs from that edge until the next one.

## Benches

| Bench | Circuit | Rows | Runs | CPU-minutes on a23fbcf | CPU-minutes on 411ad42 |
|---|---|---|---|---|---|
| sine | command: whole circuit, 8 warm-up periods and 128 periods of the test sine, then the error model's block simulations and its SFDR of the same sine | sfdr, power, model_agreement | tt | 24.6 | 23.0 (20.3 the transistor sine, 2.6 the model's block simulations) |
| top | command: trim search, operating points of the analog part at codes 0 and 255, then the whole circuit: six periods of code 0, full-scale steps, the major carries and the binary steps 1, 3, 7, 15 and 16, with the mean vdd and vddd currents over the stepping periods | function_typical, function, settling, run_vdd, run_vddd | 4 corners | 27.9 (13.4 at ss_cold) | 23.0 (5.6 at tt, 5.9 at ss_cold) |
| static | analog part, 256 codes held 35 ns each, driver inputs with 100 ps edges | inl | 4 corners | 38.7 | 20.3 |
| model | command: the error model's block simulations at the corner, then 10,000 arrays and the spectra | linearity_yield, monotonic, sfdr_model | 4 corners | 13.2 | 10.3 |
| trim | command: tester trim procedure on the analog part | trimmed_fs, untrimmed_fs | 3 corners, 10 seeds | 7.5 | 4.4 |
| startup | command: trim search, then the analog part at code 255: en high with vg at 0 V, en rising at 2 us, 10 us supply ramp, with the release checks and the vdd current before en rises | startup, startup_kickb, startup_pull, startup_release, enlow_vdd | 4 corners | 6.0 | 5.2 |
| loop | command: trim search, then the analog part with the monitoring loop broken between vgo and vg, codes 255 and 127 | loop_stability | 4 corners | 5.7 | 3.2 (about 1.5 with one run for each code, after this run) |
| drift | command: trim search, then -40, 27 and 85 C at 1.08, 1.2 and 1.32 V, and vref at 0.57 and 0.63 V at 27 C and 1.2 V | fs_drift, fs_supply, fs_vref | 3 corners | 2.1 | 2.9 |
| vsw | idac8_bias with the drivers on vsw, regulator broken between xy and xg, idle and with 83 uA | vsw_stability | 4 corners | 1.0 | 1.0 |
| compliance | command: trim search, then ioutp forced from 0 to 0.32 V | fs_regulation | ss_hot | 0.3 | 0.4 |
| bias | idac8_bias, V-to-I loop broken between bvo and bvg | bias_stability | 4 corners | under 0.1 | 0.1 |
| unit | one unit against a 64-unit reference | unit_sigma | ss_cold, 40 seeds | under 0.1 | 0.4 |
| logic, flow | commands: logic bench and reset test, OpenROAD flow, with the setup and hold times at the d pins | logic and flow rows, d_setup_slow, d_hold_slow, d_setup_fast, d_hold_fast | once | about 1 | about 1 |
| inputs | copies of the first stages of en and of a trim pin, one DC sweep from 0 V to vdd | en_vil, en_vih, trim_vil, trim_vih | 4 corners | | under 0.1 |
| standby | idac8_logic with en low, the top bench's clock and codes for 340 ns | enlow_vddd | 4 corners | | 1.4 |
| steering (idac8_steering.toml) | steering column, schematic core with the drawn core's wiring on vg and the c lines (`benches/core_wiring.inc`, written by `make core-wiring`), schematic bias, loads; inputs through copies of the register's output stage; operating points at codes 0 and 255, then steps 0 to 255 to 0 | steering_settling, steering_edge_skew | 4 corners | | about 1.4 at tt |
| core (idac8_core.toml) | extracted core, schematic bias at trim 32, switches and loads, one DC sweep over the 256 codes | core_inl | 4 corners | 1.4 | 1.4 |
| planted faults | no_vg_startup (startup at 4 corners), unit_m1_slip (model at ss_cold), logic_decoder_slip, core_unit_slip | | | 9.1 | 7.7 (no_vg_startup 5.2, unit_m1_slip 2.5) |

The last column is the span of each bench's ngspice runs (from each deck file to its log) in `signoff run signoff/idac8.toml` on commit 411ad42, with a few single-bench runs beside it on this 8-core machine; each run is one thread, so the span is close to its CPU time. The core row is from `signoff run signoff/idac8_core.toml` on a23fbcf, whose core and deck have not changed since. The column before it was sampled from the process table on commit a23fbcf while another worker's runs shared the machine. The whole `signoff run signoff/idac8.toml` on 411ad42 took 31.1 minutes of wall time and 103.6 CPU-minutes (user time of signoff and its children), against 37.8 minutes and 163.7 CPU-minutes on a23fbcf. CI's own total is printed by `.ci/run`; the fresh-clone CI runs are listed below the lever table.

The integrator's figures were added after that run and measured with single-bench runs (`signoff sim ... -j 1`) on this machine. The inputs bench takes about 2 s a corner and the standby bench about 22 s. The top bench at tt took 294.7 s of user time before its supply currents were saved and 319.1 s after, with the same figures; the second run shared the machine with four other ngspice runs, which raise CPU time by about 9 % (see the fresh-clone CI runs below), so the two saved currents cost at most that. The start-up bench at tt took 68.3 s before and 68.2 s after its en-low current was saved. The drift bench's two vref operating points took 2.8 s together at tt, and the flow's search of the paths from d0 to d7 took 4 ms in OpenROAD. CI grows by about 2 CPU-minutes, most of it the standby bench at its four corners.

Each lever was measured on one bench at one corner before it was taken (CPU time of the ngspice run):

| Lever | Bench and corner | Before | After | Figures |
|---|---|---|---|---|
| static levels from operating points, six periods of code 0 in place of 1 us holds | top, ss_cold | 28.8 min (wall) | 5.2 min | code error 0.039 to 0.040 LSB, settling 8.13 ns |
| KLU | top, tt | 5.70 min | 5.52 min | equal to 1e-5 LSB; later dropped, see below |
| holds of 35 ns, the level the mean of the last 10 ns | static, ff_cold | 11.3 min | 9.9 min | INL 0.03328 and 0.03335 LSB |
| KLU | static, ff_cold | 11.3 min | 10.5 min | INL 0.03328 and 0.03319 LSB |
| driver input edges of 100 ps in place of 1 ns | static, ff_cold | 9.9 min | 8.6 min | INL 0.03335 and 0.03341 LSB |
| largest step of 100 ns in the start-up transients | startup, ss_cold | 3.9 min | 1.7 min | settling 8.15 and 8.19 us |
| nodeset on vg in the analog part's operating points | one trim operating point, tt | 15.0 s | 9.6 s (with bv too) | full scale equal to 1e-7 |
| guide of nodesets for every named net of the analog part, per corner (`benches/guide.txt`) | one trim operating point, tt | 1,276 Newton iterations, 12.6 s | 4 to 80 iterations, under 1 s | full scale within 1e-10 A |
| the same guide | trim, ss_cold, 10 seeds (`signoff sim`) | about 4.8 min | 1.9 min | trim codes and errors unchanged |
| the same guide | loop, ss_cold | 1.68 min | 1.07 min | phase margin 66.41 deg both |
| the same guide | model, tt | 5.14 min | 3.91 min (with the stack as two points) | |
| KLU with a 1 TOhm shunt on every node (`rshunt=1e12`) | top, ss_cold | 13.7 min | 5.3 min | code error 0.0306 and 0.0295 LSB, settling 8.134 and 8.160 ns, start level 0.00002 and 0.0012 LSB |
| reltol of 1e-3 in the static bench only | static, ff_cold | 9.0 min | 5.0 min | no level moved by more than 0.002 LSB; INL 0.0299 and 0.0295 LSB |
| switched charge against an exactly integrated ideal step, largest step 0.2 ns in place of 0.05 ns | model's three forced transients, tt | 40 s each | 19 s each | the six charges within 0.52 % |
| loop deck run once for each code, each from its own code's guide | loop, ss_cold | 64 s | 26 s | the same figures to the printed digits |

The static bench's holds cover the settling measured at ff_cold: 30 ns after its edge every code lies within 0.009 LSB of its level at 50 ns, and 25 ns after within 0.013 LSB. Most of the static bench's time is spent in the driver transitions (about 40 time steps of about 10 ps each per code), not in the holds.

Every operating point of the analog part on the extracted core used to need about 1,200 Newton iterations of gmin stepping (12 to 30 s), about 225 of them in one sign-off. Each deck of the analog part that the commands write, and the loop and start-up decks, now starts from `benches/guide.txt`: the named nets of the analog part at each sign-off corner's temperature and supply, with a template of each state of a driver and of a trim bit, which each deck gets for its own code and trim code. `make guide` writes it, and `benches/static_guide.inc` for the static deck, from the top bench's operating points at codes 0 and 255 in a sign-off run; it was written from the runs of commit 20c39c2. A deck takes the section nearest its temperature and supply; the static deck, which a plain deck cannot point at a corner's section, takes the typical one. The guide only sets the starting point: every figure still comes from a converged operating point, and an operating point that the guide does not bring to convergence falls back to gmin stepping. DC sweeps ignore nodesets, so the stack and drift points are now single operating points (the drift bench one run for each temperature), while the compliance sweep still starts from gmin stepping. The loop deck runs once for each of its two codes, because the code-127 points after code-255 ones fell back to gmin stepping. The start-up transients' own operating points (vg held at 0 V by `.ic`, and en low) still fall back to gmin stepping, since the guide holds only the running loop. What was found on the way is in `doc/failures.rst` ("Operating points spent in gmin stepping").

The top bench's whole-circuit operating point at ss_cold failed with KLU: at -40 C a unit's cascode node is left with no conductance while gmin is stepped. With a shunt of 1 TOhm from every node to ground (at most 1.2 pA a node) it converges, and KLU runs the bench at ss_cold in 5.3 minutes in place of 13.7. The static bench alone runs at reltol 1e-3, which moved no static level by more than 0.002 LSB at ff_cold. The same tolerance was tried and not taken in the top bench (settling 7.53 in place of 7.97 ns at tt, in 3.0 in place of 5.9 minutes) and in the sine (period means up to 0.21 LSB apart, SFDR 57.75 in place of 57.90 dB, in 12.8 in place of 23.8 minutes). The model's output step and switched-charge transients were earlier tried at largest steps of 0.5 and 0.2 ns and not taken, because the switched charge on turning on moved by 11 %. Part of such a move came from the trapezoid over the ideal step, whose edge falls between time steps: on the same runs at tt, the charges measured that way moved by up to 1.4 % at 0.2 ns and 20 % at 0.5 ns, and with the ideal step integrated exactly by up to 0.52 % and 2.9 % (24 % at 2 ns). The switched-charge transients now take 0.2 ns with the exact integral. The output step keeps 0.1 ns: at 0.2 ns its delay moved by 1.5 % and at 0.5 ns by 2.4 %, and the charges are taken against that delay. A largest step of 20 ns in place of 5 ns in the static bench was tried at ff_cold and not taken: it saved 30 % of the run but moved levels by up to 0.011 LSB and the INL from 0.0295 to 0.0242 LSB.

Fresh-clone CI runs (`git clone` of the branch, then `HOME=$(mktemp -d) CI=true bash .ci/run`, on this machine's 8 cores): commit 6a02a0b took 38.4 minutes and 153.6 CPU-minutes, and commit e8f1b84 about 41 minutes and 168.6 CPU-minutes. With the guide, the solver settings and the one-code loop runs above, commit fde2a82 took 34.0 minutes and 102.1 CPU-minutes of user time (0.7 of system time) while the start-up mismatch runs of `make startup-mismatch` (8 ngspice runs) shared the machine for its last 22 minutes, and commit 9baeecd, whose benches are the same, took 29.4 minutes and 93.3 CPU-minutes of user time (0.6 of system time) with nothing else running: within the budget of 100 CPU-minutes, by 6 %, and CPU time rises by about 9 % when the other cores are busy. 2 cores would need about 50 minutes. The sine (about 23), the top bench (about 23), the static bench (about 20) and the model with its two other runs (about 15) take most of it.

The trim search of a command bench runs the tester procedure at 27 C and 1.2 V with the corner's process and passives, and the bench then simulates the corner's own supply and temperature at that code. The committed decks keep the code as `.param trim=32`, which the command sets. The reference, the trim pins and the loads come from `benches/reference.inc`, `benches/trim_pins.inc` and `benches/loads.inc`, which `benches/pins.inc` gathers; every deck and the commands' deck builders (`idac8/spice.py`) include them. Each deck names its saved vectors once, in control variables that its `save` and `wrdata` lines use.

The top bench takes its static levels from operating points of idac8_analog with the driver inputs tied to codes 0 and 255, each checked as a running loop (tap above 0.3 V, dr within 20 mV of the tap, full scale within 5 % of 637.5 uA), because an operating point of the whole circuit can leave the register's flip-flops in any of several states. The transient starts with six periods of code 0 and fails when their level misses the operating point's by more than 0.5 LSB (`start_error_lsb`). The settling band and the code-error line are centred on those levels. The bench also prints the peak of the common nodes, vg's excursion 10 ns after each full-scale step, and vg's largest walk over the carries. The start-up bench takes its final value from a separate operating point with the loop running and checked, so a loop that never starts reads as the whole window, and a run whose operating point needed a transient operating point fails. The loop, bias and vsw benches break their loops with a series voltage and a shunt current injection (Middlebrook's double injection in Tian's form) and combine the two runs into the loop gain.

## Runs outside CI

The block benches at the corner crossings, the compliance command at ss_cold, the start-up with 100 mismatch samples, the static bench with 10 mismatch samples, the core bench with 40 mismatch samples and the trim-change transient are make targets (`make crossings`, `make compliance-ss-cold`, `make startup-mismatch`, `make static-mismatch`, `make core-mismatch`, `make trim-change`) on `crossings/idac8_crossings.toml`. Their results, failures too, are in `doc/crossings.rst`.

## Tester trim procedure

`idac8/trim.py` is the production trim. It sets trim 32, reads the full scale, computes `round(158 x 637.5 uA / I(32)) - 126` clamped to 0 to 63, applies it and reads again. The part passes within 1 % of 637.5 uA. A reading that is not a finite current between 0.3 and 1.3 mA with a unit (A, mA, uA or nA) stops the procedure before the computed code is applied. The trim bench runs this procedure against the simulated part. top, loop, startup, compliance and drift run it at 27 C and 1.2 V in their own run and then simulate the corner with the code it picked.

## Documents

- `doc/datasheet.md` is the integrator's datasheet. Its tables and plots are written by `scripts/datasheet.py` (`make datasheet`) from a sign-off run, and CI compares its tables with its own run (`make datasheet-check`).
- `doc/model.rst` describes the error model, its block simulations and its comparison with the transistor benches.
- `doc/design_review.rst` lists the failing cases found in review, their fixes and the run that covers each.
- `doc/failures.rst` keeps each design failure met so far, with its cause and fix.
- `doc/crossings.rst` records the runs outside CI.
