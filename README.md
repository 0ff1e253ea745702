# Dunkar

Dunkar is a receive gain block for the front end of a 26.5 to 40 GHz radar sensor. It is a hard macro in IHP SG13G2 with three cascaded common-emitter npn13G2 stages. The first stage (Q1, Nx=10 at 4.0 mA) is neutralized by a 1.2 nH coil and a cap_cmim from base to collector through a 190 ohm branch resistor, the second (Nx=7 at 4.4 mA) carries rppd-cap_cmim base and collector loads, and the third (Nx=6 at 5.3 mA) an 800 ohm shunt feedback resistor from collector to base. These hold each stage's K above 1 with their noise kept behind the gain of stage 1, and the interstage and output matches are staggered across the band so the cascade is flat. Each stage is biased by a Vbe-referenced mirror from a 10 uA reference through its own 3-bit current-steering DAC, and a production procedure picks the nine trim bits from three gain readings. Each choke returns to its own core pin with a local bypass and damper, and the top level feeds those pins from the vcc pin as a TopMetal2 star over the core, whose lengths come from the drawn pin positions. The coils stand below the core in a floorplan, and every connection from a core pin to a coil is a TopMetal2 lead whose length comes from that floorplan. The supply is 1.08 to 1.32 V and the temperature range is -40 to 85 C.

```
        IREF (10 uA in)         TRIM1[2:0]        TRIM2[2:0]        TRIM3[2:0]
             |                      |                 |                 |
         bias_ref ------------> trim_dac 1 ------> trim_dac 2 ------> trim_dac 3
                                    |                 |                 |
                                 Qref 1            Qref 2            Qref 3
                                    |                 |                 |
 RFIN -> input match -> Q1 + Lneut -> interstage 1 -> Q2 -> interstage 2 -> Q3 -> output match -> RFOUT
                        + stabilizer                  + loads           + feedback
                             |                          |                 |
                            vr1                        vr2               vr3
                             |                          |                 |
                             +------------------------ VCC ---------------+
```

## Results

The figures come from the last `signoff run signoff/dunkar.toml`. The core in it is the Magic extraction of the drawn `dunkar_core` (capacitance only), and the coil networks, which sit outside the core, are simulated from their SPICE netlists. The sign-off tool labels these rows "on the schematic" because the coil networks have no layout; the core in them is extracted. The model rows come from the Python model of `model/`. The table holds the rows of the specification's locked limits; `doc/datasheet.rst` lists every row of the project with the same values, the curves and the trim, model and integration notes.

| Figure | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| \|S21\| minimum, 26.5 to 40 GHz, default code, typical corner | at least 10 dB | dB | 16.95 |  |  |  | extracted, `sparam` |
| \|S21\| minimum, 26.5 to 40 GHz, trimmed code | at least 10 dB | dB | 16.54 | 13.87 | 17.85 | 21.60 | extracted, `trim` |
| \|S21\| peak to peak, 26.5 to 40 GHz, trimmed code | at most 3 dB | dB | 0.93 | 0.83 | 0.90 | 1.46 | extracted, `trim` |
| \|S21\| peak to peak, 26.5 to 40 GHz, default code (printed) | printed | dB | 1.14 | 0.84 | 0.93 | 1.64 | extracted, `trim` |
| \|S21\| peak to peak after trim, stretch | at most 1 dB (stretch) | dB | 0.93 | 0.83 | 0.90 | 1.46 | extracted, `trim` |
| \|S11\| maximum, 26.5 to 40 GHz, trimmed code | at most -6 dB | dB | -10.84 | -10.55 | -10.56 | -12.00 | extracted, `trim` |
| \|S22\| maximum, 26.5 to 40 GHz, trimmed code | at most -6 dB | dB | -11.19 | -13.34 | -11.69 | -8.84 | extracted, `trim` |
| noise figure at 34 GHz from .noise, 50 ohm source, trimmed code | at most 7 dB | dB | 4.37 | 5.96 | 3.94 | 2.80 | extracted, `trim` |
| mu factor minimum, 1 to 100 GHz, trimmed code | at least 1 |  | 1.126 | 1.126 | 1.124 | 1.127 | extracted, `trim` |
| mu factor minimum, 1 to 100 GHz, all trim bits low | at least 1 |  | 1.130 | 1.129 | 1.127 | 1.131 | extracted, `stability` |
| mu factor minimum, 1 to 100 GHz, all trim bits high | at least 1 |  | 1.126 | 1.126 | 1.124 | 1.127 | extracted, `stability` |
| Rollett K minimum of the neutralized first stage, 1 to 100 GHz | at least 1 |  | 1.420 | 1.646 | 1.377 | 1.277 | extracted, `neutral` |
| DC power from the supply at the all-maximum code | at most 32 mW | mW | 25.2 |  |  |  | extracted, `power` |
| stage 1 collector current, sigma over mean, default code (printed) | printed |  | 0.0722 |  |  |  | extracted, `bias` |
| stage 2 collector current, sigma over mean, default code (printed) | printed |  | 0.12 |  |  |  | extracted, `bias` |
| stage 3 collector current, sigma over mean, default code (printed) | printed |  | 0.126 |  |  |  | extracted, `bias` |
| \|model - transistors\| gain at 34 GHz, default code | at most 1 dB | dB | 0.00 | 0.00 | 0.00 | 0.00 | model against extracted, `model` |
| model flatness at the procedure's code less the best of all 512 codes | at most 0.5 dB | dB | 0.18 | 0.08 | 0.08 | 0.28 | model, `model` |
| model flatness of the best of all 512 codes (printed) | printed | dB | 0.73 | 0.71 | 0.71 | 1.25 | model, `model` |
| input 1 dB compression point at 34 GHz, model, stretch | at least -15 dBm (stretch) | dBm | -20.45 | -18.97 | -21.96 | -22.89 | model, `compression` |

The table is generated from that run by `doc/datasheet_table.py --markdown --locked`.

The trimmed code is picked by the procedure from tester readings at the corner's process, 1.2 V and 27 C, and held: 507 at tt, 477 at ss_hot and ss_cold, 407 at ff_cold (`trim` bench, extracted). The input 1 dB compression point of the whole amplifier at 34 GHz and code 333 is -20.55, -19.25, -22.15 and -22.60 dBm at tt, ss_hot, ss_cold and ff_cold (`compression` bench, extracted), against a target of -17 dBm at tt, and at the held codes it is -20.17, -18.94, -21.37 and -21.94 dBm (`make compression-held`, extracted). The model's figure (`compression` bench, sections on the schematic) is within 0.29 dB of the whole amplifier's at code 333 at every corner, and puts 0.51 to 0.62 dB of the 1 dB on stage 2. The trimmed flatness of 0.83 to 1.46 dB (`trim`, extracted) comes with the floorplan's leads in every coil network. Against the best of all 512 codes, the procedure's code costs 0.18, 0.08, 0.08 and 0.28 dB of model flatness (`model` bench, sections on the extracted core).

Rows and parts that are not met are listed in `signoff/pending` with their best figures:

- the input 1 dB compression point, -17 dBm wanted at tt, is out of reach after six recorded attempts (`doc/attempts/`), because more stage-2 current does not fit under the locked DC power at ff_cold;
- the noise figure meets the specification's 7 dB at every corner and the plan's 6.0 dB at the held code (5.96 dB at ss_hot), but not at code 333 at ss_hot (6.29 dB), and Q1 and the input network give 37 to 48 % of the output noise against the plan's 55 % (`trim` bench, extracted);
- the prediction misses the verify readings of parts trimmed far from code 333 by up to 0.27 dB for the corner parts, without mismatch (`trim` bench, ss_hot and ff_cold, extracted), and by up to 0.98 dB over 48 typical mismatch samples (`trim_mismatch` bench, tt, extracted), against the plan's 0.1 dB for both;
- the stretch row for 1 dB of trimmed flatness is missed at ff_cold (1.46 dB, `trim`, extracted), where no code of the 512 is flatter than 1.15 dB at the corner's own supply and temperature (`model`, sections on the extracted core);
- the DAC mirrors' Vdsat at ss_cold is 0.108 V against 0.1 V, and the stage-3 DAC output keeps 18.2 mV over it at code 7 against the plan's 30 mV (`dac` bench, ss_cold, schematic);
- the floorplan's own choices have had no independent review, and a slow part with its passives at bcs reads under the procedure's floor (see Crossings).

![S-parameters at every corner, code 333, extracted core](doc/sparam_corners.png)

## Ports

| Port | SPICE name | Direction | Description |
|---|---|---|---|
| RFIN | `rfin` | input | 50 ohm RF input, DC-blocked inside the core |
| RFOUT | `rfout` | output | 50 ohm RF output, DC-blocked inside the core |
| VCC | `vcc` | supply | 1.08 to 1.32 V |
| GND | `gnd` | ground | emitters, substrate and RF ground |
| IREF | `iref` | input | 10 uA sourced into the pin, which sits below 0.42 V |
| TRIM1[2:0] to TRIM3[2:0] | `t1b0` to `t3b2` | input | static stage codes at CMOS levels of VCC, bit 0 is the LSB, default 011 |

A full code is written as three stage digits, stage 1 first, so the default is 333 and the extremes are 000 and 777. Each stage code sets its reference current to 70 % (code 0) to 140 % (code 7) of nominal in steps of 10 %.

## Circuits

Every block is a hand-written SPICE subcircuit under `circuits/`.

| Block | Contents |
|---|---|
| `dunkar` | top level, the cut form `dunkar_chain` with its two interstage cuts joined; `dunkar_chain` holds the core, its coil networks and the supply star from vcc to the three choke-return pins, and brings each cut out as the core's coupling-cap pin and the coil network's end |
| `dunkar_core` | the drawn core: Q1 to Q3 (npn13G2, Nx 10, 7 and 6), three `stage_bias`, cap_cmim DC blocks, the neutralization cap and branch resistor, the stage-1 collector stabilizer, the stage-2 base and collector loads and the stage-3 shunt feedback, the 1 kohm output bleed, a 2 pF bypass and a 3.3 ohm, 5 pF damper at each choke-return pin, 20 pF of supply bypass and `bias_ref` |
| `bias_ref` | IREF into an NMOS diode, filtered gate line to the three DACs |
| `stage_bias` | one stage's bias: its `trim_dac`, the Nx=1 reference HBT with its rppd base resistor, the 2 pF filter cap and the rppd feed to the RF base, with each stage's sizes written once in `stage1_bias` to `stage3_bias`, which the core and the `dac` bench both instance |
| `trim_dac` | seven fixed and 1, 2 and 4 steered NMOS unit sinks, PMOS output mirror in 10 um fingers at 0.35 um, nine for the diode and 69, 105 and 147 for the outputs of stages 1 to 3 |
| `coil` | a TopMetal2 spiral from its drawn size (outer edge, turns, trace width): modified Wheeler inductance, oxide capacitance from the kit's Magic extraction values, substrate branch from the kit's substrate conductivity, series resistance solved for Q 12 at 35 GHz from Y11 |
| `tm2_line` | a TopMetal2 run of up to three straight segments at right angles: each segment's partial self inductance, the resistance at 35 GHz with the current in one skin depth, and the capacitance to substrate from the kit's Magic extraction values, half at each end |
| `tm2_mutual` | the mutual inductance between two runs, placed in series with both, because a `k` element can't reach inductors inside other subcircuits |
| `supply_rail` | the TopMetal2 star over the core from the vcc pin to `vr1`, `vr2` and `vr3`, 6 um wide, as `tm2_line` runs with the mutual inductance between parallel and collinear runs, from the drawn pin positions written in the file |
| `input_match`, `neutral_coil`, `interstage1`, `interstage2`, `output_match` | coil networks between core pins: each coil with its drawn size, each lead from the floorplan as a `tm2_line` with its length and coordinates, the capacitance of each underpass crossing, and an estimated 15 pH and 0.3 ohm ground return at each emitter pin |

The core and every coil network are separate, so the coils stay outside the drawn core and attach at its pins. The interstage coupling capacitors have both plates on core pins, which is where the model cuts the chain. Coils have at most three turns, because the coil model leaves out inter-turn capacitance.

## Floorplan

`layout/floorplan.txt` places every coil below the core's lower edge with its centre and outer size, and names each lead by the pin it leaves, the coil it reaches, the terminal's offset on the coil's upper side and the height of its horizontal run. `layout/floorplan.py` reads it with the pins of the drawn GDS, prints each lead's three segments and length, and fails on coils closer than 10 um to each other or to the core, on leads of different nets closer than 2 um, on leads that cross or pass within 10 um of another coil, and on pins that the GDS does not have. Leads are 3 um wide, because the pins stand 5.5 to 8.25 um apart. The choke returns are AC-grounded, so each passes on TopMetal1 under the crossing lead (`x1`, `x2` and the way out from `rfout`), and each crossing's 1.4 fF is in its network. The neutralization coil stands in a second row under the input series coil and choke 1, with leads of 68 um. `tests/test_floorplan.py` compares every lead's segments in the netlists with the floorplan's.

![floorplan of the coil networks](doc/floorplan.png)

## Layout

`layout/dunkar_core.tcl` draws the core in one Magic script from the kit's device generators, with the npn13G2 devices taken from the kit's KLayout PCell by `layout/kit_gds.py` (`make layout`). Each reference HBT sits beside its RF transistor, the DAC units are interleaved with dummies, the PMOS mirror pairs are interdigitated, the emitters reach a solid ground strap on both sides, each choke-return pin has its bypass and damper beside it, the MIM bottom plates sit on the quieter node, and the coil pins are labelled on TopMetal2 at the core's lower edge. The vcc pin stands on the upper edge straight above `vr2`, between two pairs of supply bypass caps, so the supply star runs over the core with one straight arm. `tests/test_supply_rail.py` reads the pins from the drawn GDS (`layout/kit_gds.py pins`) and fails when they differ from the positions written in `supply_rail`. The neutralization branch resistor stands between the base and emitter pins of stage 1, so the neutralization coil's pins sit side by side, and its far end reaches the branch cap on TopMetal1 under the emitter and collector straps. Each collector strip of Q1 to Q3 is tapped along its length by a Metal2 to Metal4 plate, which joins a pillar running 6 um down the pin strap, and Metal3 and Metal4 run along each emitter strip to the stacks at its ends.

`layout/via_current.py` judges these paths against the kit's current ratings (SG13G2 Process Specification Rev. 1.2, section 2.15). It counts the cuts of every via level under each pin strap, and it solves the DC flow of each collector and emitter current through that net's own metal on a 0.05 um grid, from the device's own strip to the pin, and takes each level's peak current per unit width, averaged over 1 um. Base nets carry tens of uA and are judged at their narrowest width. Each stage's ratings are derated to its metal's temperature, 85 C plus its transistor's self-heating, by Black's law with n of 2 and 0.9 eV, because the specification gives the ratings at 105 C and no temperature rule; a rating is never raised above its 105 C value. The core is 564 by 265 um.

![dunkar_core layout](doc/dunkar_core_layout.png)

`signoff/core.toml` holds the core alone at tt, ss_hot and ff_cold: zero DRC errors, LVS matched, capacitance-only extraction, and an idle-current row (`core_idle` bench). The plot is drawn by `layout/render.py` (`make doc/dunkar_core_layout.png`).

The kit's KLayout deck, as the sign-off runs it, does not report the wide-line spacing rules Mn.e (0.24 um beside a line wider than 0.39 um over a run of more than 1 um) and Mn.f (0.6 um beside a line wider than 10 um over more than 10 um), so the script keeps them itself: each collector plate starts at its collector strip's edge, 0.25 um from the emitter strap on Metal2 to Metal4, and the stage-3 feedback cap stands 0.6 um above the output cap's Metal5 plate. `layout/wide_spacing.py` judges both rules on Metal2 to Metal5 of the drawn GDS and finds no error; `tests/test_wide_spacing.py` runs it on the core in CI and on cases of its own, and `signoff/pending` keeps the deck's gap open as a tool row. Metal1 and the top metals, whose rules differ, are not judged by it.

## Trim

A production tester measures |S21| at 26.5, 33 and 40 GHz at code 333, at 1.2 V and 27 C. `trim/procedure.py` predicts every code at 26.5, 30, 33, 37 and 40 GHz from the readings, the typical-corner bow of the band and the gain change of each stage code in `trim/gain_table.csv`. Within 0.2 dB of the flattest code that reaches the 16 dB floor, it takes the code nearest a 16.5 dB target, and ranks near ties with stage 3 highest, then stage 1 lowest, then stage 2 lowest down to its default code. The command line, the `trim` bench and the model's search share this rule. A part whose predicted minimum gain at code 333 is under 16.5 dB is taken as slow, and its stage 1 stays at its default code or above, because Q1's current holds the noise figure at ss_hot. The tester's 1.2 V and 27 C can't tell a hot part from a cold one, so the rule reads the part's gain, and a faster part may take stage 1 lower to flatten a tilted band. The chosen code is then verified on the tester at 26.5, 30, 33, 37 and 40 GHz: every reading at the floor or more, a spread of 3 dB or less, and the table frequencies within a tolerance of the prediction. The tolerance is 0.1 dB, for tester readings that repeat within 0.1 dB, plus three times the spread of each stage's step to the written code, which the gain table gives for the kit's mismatch, so it is 0.1 dB at code 333 and grows with the distance trimmed. A stuck trim pin shows where its step exceeds the tolerance. A missing, duplicated, non-numeric, non-finite or out-of-range reading stops the procedure with an error and no code or verdict.

```
python3 trim/procedure.py readings.txt
python3 trim/procedure.py readings.txt --target 16.5 --window 0.2
python3 trim/procedure.py readings.txt --code 337 --verify verify.txt
```

Exit code 0 means a code is chosen or the part passes verify, 1 that the part fails verify, with a `fail:` line for each reason, and 2 bad input. The datasheet describes the floor, the tolerance and which stuck pins the verify step can see. `trim/gain_table.csv` is generated by `trim/make_table.py` (`make table`) from 25 typical-corner runs of the whole amplifier with the extracted core and 96 typical mismatch samples, and is committed with it.

## Model

`model/` is the behavioural model, in Python with numpy, scipy and scikit-rf. It cuts the amplifier at the two interstage coupling-cap pins into three sections, takes each section's two-port at all eight codes of its stage from 24 `.sp` runs at a corner, and cascades them exactly as ABCD matrices for all 512 codes. The `model` bench (`benches/section_model.py`) compares the model's gain at 34 GHz and code 333 with the whole amplifier, searches all 512 codes with the floor alone at the tester's conditions, prints the procedure's regret and the flatness of every code, and writes `codes.csv`. The `compression` bench (`benches/section_compression.py`) runs each section on the schematic at 34 GHz with stepped power, between the impedances that the rest of the chain presents, cascades the AM-AM curves to the input 1 dB compression point, and runs the whole amplifier on the extracted core beside them.

## Benches and sign-off

Benches are plain ngspice decks under `benches/`. Every deck, the Python benches and the table generator take one harness, `benches/harness.sp`: it feeds the supply from {vdd} through 0.5 ohm and 0.5 nH, sources IREF with a 1 Mohm parallel resistance and drives each trim pin through 1 kohm from the stage codes. The RF ports are taken at 50 ohm. Idle currents come from transients. `benches/rf.py` reads the S-parameter and noise files that the decks write and prints their figures. The noise figure is 1 plus the amplifier's input-referred noise over that of a 50 ohm source at 290 K, with the ports' own resistance noiseless, so a hot corner does not warm the source.

| Bench | What it runs |
|---|---|
| `sparam` | S-parameters from 1 to 100 GHz and noise from 26.5 to 40 GHz at code 333 |
| `trim` | tester readings at code 333 (corner process, 1.2 V, 27 C), the procedure, the verify readings of the chosen code at the tester's conditions, then S-parameters and noise at the chosen code and at 333 at the corner's supply and temperature, the noise figure one code step away in each stage, and the share of output noise from Q1 and the input network |
| `stability` | mu from 1 to 100 GHz at codes 000 and 777 |
| `neutral` | the first stage alone between its base and the interstage 1 coupling cap, Rollett K from 1 to 100 GHz at stage-1 codes 0, 3 and 7, MAG at 34 GHz at code 3, and both again with the neutralization coil at 0.8 and 1.2 times its value |
| `stages` | stages 2 and 3, each alone with its loads between 50 ohm ports, Rollett K from 1 to 100 GHz at stage codes 0, 3 and 7 |
| `model` | the three sections at all eight codes of their stage, at the corner's supply and temperature and at the tester's, and the whole amplifier at code 333; the model's gain error, search and regret |
| `compression` | the whole amplifier at 34 GHz and code 333 on the extracted core, driven through 50 ohm with stepped available power (the netlist `benches/p1db.sp`, stepped by `benches/stepped.py` through ngspice in pipe mode), each level held until the output fundamental settles, up to the second level compressed by 1 dB, and each section on the schematic with the same drive between the chain's impedances; `benches/compression.py` reads the levels |
| `power` | DC power at code 777 from a transient, and the supply resonance from an AC current into `vcc` |
| `trim_mismatch` | the `trim` bench's tester readings, procedure and verify on 48 typical, 16 slow and 16 fast mismatch samples, then each part held at its code at 1.08 V and 85 C and at 1.32 V and -40 C against the acceptance rows |
| `bias` | stage collector currents at code 333 from a transient, 20 mismatch samples |
| `dac` | each stage's own bias block (`stage_bias`, as the core instances it) with its RF device at codes 0, 3 and 7: span, current and the output PMOS's Vds, Vdsat and headroom |
| `vias` | emitter currents and each RF transistor's self-heating at code 777, 85 C and 1.32 V with the corner's process, from a transient, then `layout/via_current.py` on the drawn core with those currents and temperatures |
| `coil` | Q at 35 GHz and self-resonance from Y11 of every coil that the design uses |
| `core_idle` | supply current of the core alone at code 333 (`signoff/core.toml`) |

Sign-off is the machine's `signoff` command, which the project needs and does not contain. It runs every bench at the four corners of `signoff/dunkar.limits.toml` (the locked limits, copied into the project) and holds each figure to its row. `signoff/dunkar.toml` names the cells, the benches, the project's own rows and two planted circuit faults; `signoff/core.toml` does the same for the drawn core with a planted layout fault. Only a last line of SIGNOFF PASS is signed off. While rows or parts stay open, the run ends SIGNOFF OPEN and `signoff/pending` lists each of them with its reason.

| Corner | Process | VCC | Temperature |
|---|---|---|---|
| `tt` | typical | 1.2 V | 27 C |
| `ss_hot` | slow, passives and HBT at wcs | 1.08 V | 85 C |
| `ss_cold` | slow, passives and HBT at wcs | 1.08 V | -40 C |
| `ff_cold` | fast, passives and HBT at bcs | 1.32 V | -40 C |

The three planted faults are patches under `tests/faults/`, each applied by `signoff` to a copy:

| Fault | Caught by |
|---|---|
| a fourth turn on the neutralization coil | the neutralization coil's self-resonance row (`coil_srf_neut`) |
| the stage-2 choke returned to the stage-3 return pin, so two stages share one bypass | the model's band agreement (`model_band_agreement`, 0.2 dB): the two stages couple through the shared bypass, so the whole amplifier departs from the cascade of its sections by 0.33 to 0.81 dB across the band at the four corners (0.53 dB at tt), where the design is within 0.022 dB |
| a strap in the layout script that stops 0.25 um short of the neutralization branch resistor, a legal gap that leaves the branch open | LVS (`signoff/core.toml`) |

## Use

```
python3 -m pip install -r requirements.txt
make test
```

`requirements.txt` pins the versions that CI installs, so a new release of a package can't move a figure unnoticed.

`make test` runs the unit tests (`tests/`) and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. The longest bench, `compression`, took 11 to 32 minutes a corner in two clean-clone CI runs of the present layout, with the whole-amplifier transient beside the three section transients, and those runs took 38 and 41 minutes in all on an idle 8-core machine, over the 30 minutes that CI aims at. `make` draws the core, simulates the amplifier at the typical corner and redraws `doc/sparam_tt.png`. After `make signoff`, `make datasheet` writes the datasheet's table of figures from that run (`doc/datasheet_figures.rst`, generated by `doc/datasheet_table.py`), and `make plots` draws the datasheet's curves (`doc/plot_sheet.py`) from `sparam` runs at the four corners and the model and compression benches of that run. `make touchstone` writes the two-port S-parameters of the extracted amplifier at code 333 and each corner into `build/touchstone/`. CI runs `.ci/run`, which installs what it needs and calls `make test`. The tools come with the machine: ngspice 45, Magic, the `signoff` command, the IHP SG13G2 PDK under `$PDK_ROOT` and a Python with the klayout module in `$PYTHON_EXE`.

## Compression at the held code

`make compression-held` runs the whole amplifier on the extracted core at 34 GHz and at the code that the procedure holds for each sign-off corner (the tester readings at code 333, then the same stepped sweep as the `compression` bench), through `compression/held.toml`. It is kept out of CI: beside a sign-off run its sweeps took 9 to 25 minutes a corner, and CI already runs past the 30 minutes that it aims at (see Use). Its output is kept in `compression/held.txt`.

## Crossings

`make crossings` runs the short benches once, outside CI, at three corners that the specification's ranges allow beyond the four sign-off corners: fast and hot at 1.08 V (`ff_hot_low`), slow and cold with the passives at bcs, and fast and cold with the passives at wcs (`crossings/dunkar_crossings.toml`), on the extracted core. It then runs `sparam`, `trim`, `stability` and `stages` at the four sign-off corners with the supply star at half and twice its drawn length (`crossings/rail_length.toml`, on a copy of `supply_rail` with its scale changed). Its output is kept in `crossings/results.txt`, from a run on the present circuit. At the crossing corners mu is at least 1.114, the first stage's K at least 1.183 and stage 3's at least 1.188, the trimmed |S21| minimum at least 15.24 dB and the DC power at most 31.3 mW. The part that is slow with its passives at bcs reads at most 15.4 dB at the tester even at code 777, under the procedure's 16 dB floor, so the procedure flags it and its verify fails, although it would ship with 16.71 dB at its own supply and temperature; this is listed in `signoff/pending`. The stretch row for 1 dB of trimmed flatness is missed at all three crossing corners (1.20 to 1.62 dB). With the star at half and twice its drawn length the trimmed flatness is 0.81 to 1.53 dB, missing the stretch at ff_cold, the noise figure at ss_hot and code 333 6.31 and 6.28 dB, mu at least 1.117 and the stage-3 K at least 1.240.

## Documents

`doc/datasheet.rst` is the datasheet: ports, operating conditions, every figure with its limit, corner values and source, the curves, the trim procedure, the model and how to integrate the block. `doc/design_review.rst` holds the review of the plan, of the first circuit (R11 to R15), of the drawn core (R16 to R20), of the plan's changes after it (P1 to P3) and of the margins, the supply star and the centring trim (R21 to R25 and Q1 to Q5, and a case that a run refuted) with the run that now covers each finding, `doc/failures.rst` the design failures met so far with their causes and fixes, and `doc/attempts/` the six recorded attempts at the input compression point.
