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

All figures below come from `signoff run signoff/idac8.toml` and `signoff run signoff/idac8_core.toml` on commit 8b07db1, run on this 8-core machine (both ended SIGNOFF PASS). Later commits changed only documents, the datasheet script and the CI script, and CI compares the datasheet's tables with its own run (`make datasheet-check`). idac8_core is simulated from its extracted layout (Magic, capacitance only), and the other blocks from their schematics, with the kit's typical and corner models. Sampled rows use fixed mismatch seeds. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with worst-case passives at the slow corners and best-case at the fast one. top, loop, startup, compliance and drift run at the trim code that the tester procedure picks for the corner's process at 27 C and 1.2 V. The model rows come from the error model, whose parameters come from block simulations at the same corner in the same run (extracted core, schematic unit). `doc/datasheet.md` gives every row with its source, and the model's parameters per corner.

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical (code error, whole circuit) | at most 0.5 LSB | 0.034 LSB | tt | extracted core | met |
| function (code error, whole circuit) | at most 0.5 LSB | 0.039 LSB | worst of 4 corners (ss_cold) | extracted core | met |
| settling (full-scale step) | at most 15 ns | 8.33 ns | worst of 4 corners (ss_hot) | extracted core | met |
| inl (static, no mismatch) | at most 0.25 LSB | 0.033 LSB | worst of 4 corners (ff_cold) | extracted core | met |
| core_inl (drawn core alone) | at most 0.25 LSB | 0.011 LSB | worst of 4 corners (ff_cold) | extracted core | met |
| linearity_yield (INL and DNL within 0.5 LSB, 10,000 arrays) | at least 99 % | 100 % | ss_cold | model | met |
| monotonic (10,000 arrays) | 100 % | 100 % | ss_cold | model | met |
| fs_regulation (0 to 0.32 V, after trim) | at most 0.05 % | 0.016 % | ss_hot | extracted core | met |
| sfdr (13 cycles in 128 samples) | at least 50 dB | 57.9 dB | tt | extracted core | met |
| sfdr_model (the same sine) | at least 50 dB | 56.5 dB | worst of 4 corners (tt) | model | met |
| model_agreement (model against transistor SFDR) | at most 3 dB | 1.44 dB | tt | model and extracted core | met |
| power (50 MS/s sine) | at most 2.4 mW | 0.94 mW | tt | extracted core | met |
| trimmed_fs (10 seeds per process) | at most 1 % | 0.55 % | worst of tt, ss_cold, ff_cold at 27 C, 1.2 V (ff_cold) | extracted core | met |
| untrimmed_fs (reported) | none | -13.6 to +15.6 % | tt, ss_cold, ff_cold, 10 seeds each | extracted core | reported |
| unit_sigma (40 seeds) | none | 0.75 % (model's own 40 runs: 0.75 %) | ss_cold | schematic unit | reported |
| fs_drift (after one trim at 27 C) | at most 2 % | 0.84 % | worst of tt, ss_cold, ff_cold (ss_cold) | extracted core | stretch, met |
| fs_supply (project row, trimmed full scale against supply) | at most 0.2 % | 0.099 % | worst of tt, ss_cold, ff_cold (ff_cold) | extracted core | met |
| loop_stability (monitoring loop) | at least 45 deg | 67.4 deg | worst of 4 corners (ss_cold) | extracted core | met |
| bias_stability (V-to-I loop) | at least 45 deg | 69.7 deg | worst of 4 corners (ss_cold) | schematic bias | met |
| startup (enable and supply ramp) | at most 20 us | 9.6 us | worst of 4 corners (tt) | extracted core | met |
| DRC and LVS of idac8_core | zero errors, match | no violation; 596 devices and 27 ports match | | drawn core | met |
| logic_bench (RTL in Verilator, gate netlist in Icarus) | 0 failures | 0 of 25,656 checks in each half | once | RTL and Yosys netlist | met |
| logic_reset (Icarus, flops start at x) | 0 unknown outputs | 0 | once | Yosys netlist | met |
| flow_setup (OpenROAD flow, 50 MHz, 5 % derate) | at least 0 ns | 5.08 ns | slow Liberty corner | routed logic | met |
| flow_hold | at least 0 ns | 0.132 ns | fast Liberty corner | routed logic | met |
| flow_violations | 0 | 0 | | routed logic | met |

The error model also gives a 4096-point SFDR with its .noise estimate of the thermal noise (61.9 to 63.5 dB over the corners) and the term of each mechanism in bins 39 and 63 of the test sine. Its switched-charge term in bin 39 (-61.4 to -63.2 dBc) is above the -66.5 dBc that the SFDR budget gives each mechanism, while the transistor sine's own circuit part in that bin is about -66.6 dBc at tt. The model's INL spread at ss_cold is about a quarter below that of 10 transistor mismatch samples. Both are listed in `signoff/pending` and described in `doc/model.rst`.

The planted faults are caught in the same run: `no_vg_startup` by startup at ss_cold (21 us, the whole window), `unit_m1_slip` by linearity_yield at ss_cold (84.8 %), `logic_decoder_slip` by logic_bench (46,776 failures), and, in `signoff/idac8_core.toml`, `core_unit_slip` by LVS.

"Extracted core" means that idac8_core came from its extracted layout and the other blocks of the bench from their schematics.

The top bench also prints the peak of the common nodes during the steps (at most 0.581 V, at ss_cold, against 0.68 V of headroom), vg's excursion 10 ns after each full-scale step (at most 11 uV, at ss_cold, against a budget of 98 uV) and vg's largest walk over the carries (at most 38 uV, at ss_hot). The tester picked trim codes 31 (tt), 47 (ss) and 15 (ff) for those benches.

Cases outside the four corners are in `doc/crossings.rst`. At ff, 85 C and 1.08 V three of them still miss or give no figure (fs_regulation 0.0503 %, the start-up reference operating point, and a code error of 0.115 LSB, from a run before the last two core changes, against about 0.03 LSB at the corners), and they are listed in `signoff/pending`.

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
| idac8_analog | `cells/idac8.spice` | bias, core, 19 drivers and 19 switches with estimated wire loads (`cparasitic`) on the nets between blocks; vgo/vg and bvo/bvg are separate ports so that benches can break the loops |
| idac8_logic | `rtl/idac8_logic.sv` | decoder and 19-bit retiming register; `make` synthesises it onto sg13g2_stdcell and writes `build/logic/idac8_logic.spice` |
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

| Bench | Circuit | Rows | Runs | Slowest run |
|---|---|---|---|---|
| sine | command: whole circuit, 8 warm-up periods and 128 periods of the test sine, then the error model's block simulations and its SFDR of the same sine | sfdr, power, model_agreement | tt | 27.1 min |
| model | command: the error model's block simulations at the corner (40 mismatch unit runs, output resistance through the switches, full-scale and tap step, switched charge, .noise), then 10,000 arrays and the spectra | linearity_yield, monotonic, sfdr_model | 4 corners | 4.7 min (ss_cold) |
| logic | command: RTL in Verilator and gate netlist in Icarus against the reference model, and the reset test | logic_bench, logic_reset | once | 0.2 min |
| flow | command: the OpenROAD flow on idac8_logic | flow_setup, flow_hold, flow_violations | once | 0.9 min |
| top | command: trim search, then the whole circuit with 1 us holds of codes 0 and 255, full-scale steps and major carries | function_typical, function, settling | 4 corners | 28.8 min (ss_cold) |
| static | analog part, 256 codes held 50 ns each | inl | 4 corners | 13.6 min (ff_cold) |
| loop | command: trim search, then the analog part with the monitoring loop broken between vgo and vg, codes 255 and 127 | loop_stability | 4 corners | 1.4 min (ss_cold) |
| startup | command: trim search, then the analog part at code 255: en high with vg at 0 V, en rising at 2 us, 10 us supply ramp | startup | 4 corners | 4.1 min (ss_cold) |
| compliance | command: trim search, then ioutp forced from 0 to 0.32 V | fs_regulation | ss_hot | 0.6 min |
| trim | command: tester trim procedure on the analog part | trimmed_fs, untrimmed_fs | 3 corners, 10 seeds | 1.4 min (ss_cold) |
| drift | command: trim search, then -40, 27 and 85 C at 1.08, 1.2 and 1.32 V | fs_drift, fs_supply | 3 corners | 1.2 min (ff_cold) |
| bias | idac8_bias, V-to-I loop broken between bvo and bvg | bias_stability | 4 corners | under 5 s |
| unit | one unit against a 64-unit reference | unit_sigma | ss_cold, 40 seeds | under 5 s each |
| core (idac8_core.toml) | extracted core, schematic bias at trim 32, switches and loads, one DC sweep over the 256 codes | core_inl | 4 corners | 0.6 min (ss_cold) |

The trim search of a command bench runs the tester procedure at 27 C and 1.2 V with the corner's process and passives, and the bench then simulates the corner's own supply and temperature at that code. The committed decks keep the code as `.param trim=32`, which the command sets.

The static bench holds each of the 256 codes for 50 ns in a transient and averages the last 30 ns of each hold. A DC sweep of the codes with the drivers needed gmin stepping at every driver flip and was slower. The core bench has no drivers: its switch gates ramp between codes, so one DC sweep in quarter-code steps follows a continuous path. The top bench holds codes 0 and 255 for 1 us each before its steps, and the settling band and the code-error line are centred on those static levels, so a slow tail of vg cannot hide. It also prints the peak of the common nodes, vg's excursion 10 ns after each full-scale step, and vg's largest walk over the carries. The start-up bench takes its final value from a separate operating point with the loop running and checked, so a loop that never starts reads as the whole 21 us window. The loop and bias benches break their loops with a series voltage and a shunt current injection (Middlebrook's double injection in Tian's form) and combine the two runs into the loop gain.

The run times in the table are the spans between the first and last file that each bench wrote in its run folder, in the `signoff run signoff/idac8.toml` on commit 8b07db1 on this 8-core machine. That run took 47.0 minutes of wall time and 207 CPU-minutes (user and system time of signoff and its children), of which the spec check took 40.0 minutes and the three planted faults 7.1. For its first 15 minutes a separate sine run of the same bench shared the machine. signoff started the four top and four static runs at once and the sine only after 12.8 minutes. That start order follows the order of the rows in the limits file rather than of the benches in the configuration, which this one run suggests but does not prove. The sine (27.1 minutes) then set the end of the spec check at 39.9 minutes, with the top bench at ss_cold (28.8 minutes) next. In CI (`bash .ci/run` in a fresh clone of commit f5b2a25 on this machine's 8 cores, with an empty HOME and nothing else running) the whole script took 45.7 minutes of wall time and 199 CPU-minutes, faults included, as `.ci/run` prints at its end. The sign-off of `signoff/idac8.toml` took 44.6 minutes, of which its spec check took 37.0 and the three planted faults 7.7, and `signoff/idac8_core.toml` took 0.8 minutes. CI therefore stays within its 240 CPU-minute budget but not within the 30 minutes that it aims at.

## Runs outside CI

The block benches at the corner crossings, the compliance command at ss_cold, the start-up with 100 mismatch samples and the static bench with 10 mismatch samples are make targets (`make crossings`, `make compliance-ss-cold`, `make startup-mismatch`, `make static-mismatch`) on `crossings/idac8_crossings.toml`. Their results, failures too, are in `doc/crossings.rst`.

## Tester trim procedure

`idac8/trim.py` is the production trim. It sets trim 32, reads the full scale, computes `round(158 x 637.5 uA / I(32)) - 126` clamped to 0 to 63, applies it and reads again. The part passes within 1 % of 637.5 uA. A reading that is not a finite current between 0.3 and 1.3 mA with a unit (A, mA, uA or nA) stops the procedure before the computed code is applied. The trim bench runs this procedure against the simulated part. top, loop, startup, compliance and drift run it at 27 C and 1.2 V in their own run and then simulate the corner with the code it picked.

## Documents

- `doc/datasheet.md` is the integrator's datasheet. Its tables and plots are written by `scripts/datasheet.py` (`make datasheet`) from a sign-off run, and CI compares its tables with its own run (`make datasheet-check`).
- `doc/model.rst` describes the error model, its block simulations and its comparison with the transistor benches.
- `doc/design_review.rst` lists the failing cases found in review, their fixes and the run that covers each.
- `doc/failures.rst` keeps each design failure met so far, with its cause and fix.
- `doc/crossings.rst` records the runs outside CI.
