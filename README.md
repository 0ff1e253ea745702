# Dunkar

Dunkar is a receive gain block for the front end of a 26.5 to 40 GHz radar sensor. It is a hard macro in IHP SG13G2 with three cascaded common-emitter npn13G2 stages. The first stage (Q1, Nx=10 at 3 mA) is neutralized by a 1.2 nH coil and a cap_cmim from base to collector through a 190 ohm branch resistor, the second (Nx=7) and third (Nx=6 at 1 mA an emitter) carry rppd-cap_cmim loads that hold each stage's K above 1 and take the excess gain out ahead of Q3, and the interstage and output matches are staggered across the band so the cascade is flat. Each stage is biased by a Vbe-referenced mirror from a 10 uA reference through its own 3-bit current-steering DAC, and a production procedure picks the nine trim bits from three gain readings. Each choke returns to its own core pin with a local bypass and damper, and the top level joins those pins and vcc through an estimated TopMetal2 rail. The supply is 1.08 to 1.32 V and the temperature range is -40 to 85 C.

```
        IREF (10 uA in)         TRIM1[2:0]        TRIM2[2:0]        TRIM3[2:0]
             |                      |                 |                 |
         bias_ref ------------> trim_dac 1 ------> trim_dac 2 ------> trim_dac 3
                                    |                 |                 |
                                 Qref 1            Qref 2            Qref 3
                                    |                 |                 |
 RFIN -> input match -> Q1 + Lneut -> interstage 1 -> Q2 -> interstage 2 -> Q3 -> output match -> RFOUT
                        + stabilizer                  + loads           + load
                             |                          |                 |
                            vr1 ------- rail ---------- vr2 ---- rail --- vr3 ---- rail ---- VCC
```

## Results

The extracted columns come from one `signoff run signoff/dunkar.toml`: the core is the Magic extraction of the drawn `dunkar_core` (capacitance only), and the coil networks, which sit outside the core, are simulated from their SPICE netlists. The sign-off tool labels these rows "on the schematic" because the coil networks have no layout; the core in them is extracted. The schematic column comes from `signoff sim signoff/dunkar.toml BENCH --corner tt --schematic` with the same benches. The trimmed code is picked by the procedure from tester readings at the corner's process, 1.2 V and 27 C, and held: 337 at tt, 447 at ss_hot and ss_cold, 567 at ff_cold (extracted).

| Figure | Limit | Schematic, tt | Extracted, tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| \|S21\| minimum, code 333 | at least 10 dB | 17.89 | 18.29 |  |  |  | `sparam` |
| \|S21\| minimum, trimmed code | at least 10 dB | 16.83 | 18.63 | 13.76 | 18.40 | 25.29 | `trim` |
| flatness, trimmed code | at most 3 dB | 0.34 | 0.53 | 0.76 | 0.73 | 0.60 | `trim` |
| flatness, code 333 | printed | 0.41 | 0.53 | 0.68 | 0.68 | 0.48 | `trim` |
| \|S11\| maximum, trimmed code | at most -6 dB | -8.5 | -12.6 | -11.5 | -11.9 | -16.0 | `trim` |
| \|S22\| maximum, trimmed code | at most -6 dB | -10.2 | -11.7 | -12.5 | -10.6 | -10.5 | `trim` |
| noise figure at 34 GHz, trimmed code | at most 7 dB | 5.64 | 5.00 | 6.90 | 4.36 | 3.01 | `trim` |
| mu minimum, 1 to 100 GHz, trimmed code | above 1 | 1.106 | 1.106 | 1.097 | 1.098 | 1.117 | `trim` |
| mu minimum, codes 000 and 777 | above 1 | 1.106 | 1.106 | 1.097 | 1.098 | 1.117 | `stability` |
| stage-1 Rollett K minimum, codes 0, 3, 7 | above 1 | 1.604 | 1.608 | 1.859 | 1.569 | 1.433 | `neutral` |
| stage-1 MAG at 34 GHz, code 3 | printed | 9.06 | 9.12 | 6.99 | 8.93 | 11.55 | `neutral` |
| stage-2 Rollett K minimum, codes 0, 3, 7 | above 1 | 2.152 | 2.188 | 2.367 | 1.987 | 2.057 | `stages` |
| stage-3 Rollett K minimum, codes 0, 3, 7 | above 1 | 1.497 | 1.556 | 1.699 | 1.477 | 1.456 | `stages` |
| DC power, code 777 | at most 32 mW (tt only) | 24.6 | 24.6 |  |  |  | `power` |
| input 1 dB compression at 34 GHz, code 333 | -17 dBm (tt), not met | -20.69 | -20.98 | -19.66 | -22.13 | -22.50 | `p1db` |

Bands are 26.5 to 40 GHz and flatness is the peak-to-peak |S21| there. The `p1db` row was measured with levels held to 0.001 dB a chunk. The present schedule holds them to 0.003 dB and reads -20.88, -19.52, -22.02 and -22.47 dBm with the core extracted (`signoff sim`), 0.03 to 0.14 dB higher, because the shorter holds leave part of the bias and thermal drift at each level, and that drift understates the compression. The stretch row for 1 dB of trimmed flatness is met at all four corners. The coil networks were sized against the extracted core, so on the schematic core, which lacks the wiring capacitance, they sit off their tuning; the input match moves most. The untrimmed stage-current spread (sigma over mean of 20 mismatch samples at tt, `bias` bench, code 333, extracted) is 10.1 % for stage 1, 15.0 % for stage 2 and 7.4 % for stage 3. The nominal stage currents at tt are 3.08, 4.09 and 5.77 mA (`bias` bench without mismatch, extracted). Every coil has Q 12.0 at 35 GHz and self-resonates at 61.8 GHz (the neutralization coil) or above (`coil` bench, the same at every corner).

Rows that are not met, or not built yet, are listed in `signoff/pending` with their best figures:

- the input 1 dB compression point, -17 dBm wanted at tt, is short after three recorded attempts (`doc/attempts/`): Q3's own output resistance of about 40 ohm caps its load line, so its output 1 dB point of about -3 dBm sits behind 18 to 19 dB of gain;
- the noise figure at ss_hot meets the specification's 7 dB but not the plan's 6.5 dB budget;
- the model rows (gain agreement, trim against exhaustive search, best-code flatness, IP1dB), the compression bench, the tester's verify step, the planted fault that moves a model figure and the datasheet are not built yet.

The trimmed gain at tt is 18.6 dB, at the top of the plan's 15 to 18 dB, because the procedure picks the flattest code and breaks ties towards more gain.

![S-parameters at tt, code 333, extracted core](doc/sparam_tt.png)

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
| `dunkar` | top level: the core, its coil networks and the supply rail from vcc along the three choke-return pins |
| `dunkar_core` | the drawn core: Q1 to Q3 (npn13G2, Nx 10, 7 and 6), their Nx=1 reference HBTs with rppd base feeds, bias filter caps, cap_cmim DC blocks, the neutralization cap and branch resistor, the stage-1 collector stabilizer, the stage-2 base and collector loads and the stage-3 base load, the 1 kohm output bleed, a 2 pF bypass and a 3.3 ohm, 5 pF damper at each choke-return pin, 20 pF of supply bypass, `bias_ref` and three `trim_dac` |
| `bias_ref` | IREF into an NMOS diode, filtered gate line to the three DACs |
| `trim_dac` | seven fixed and 1, 2 and 4 steered NMOS unit sinks, PMOS output mirror whose width is set per stage |
| `coil` | a TopMetal2 spiral from its drawn size (outer edge, turns, trace width): modified Wheeler inductance, oxide capacitance from the kit's Magic extraction values, substrate branch from the kit's substrate conductivity, series resistance solved for Q 12 at 35 GHz from Y11 |
| `wire` | a TopMetal2 strip from its length and width: inductance, sheet resistance and capacitance to substrate |
| `input_match`, `neutral_coil`, `interstage1`, `interstage2`, `output_match` | coil networks between core pins, each coil with its drawn size, and an estimated 15 pH and 0.3 ohm ground return at each emitter pin |

The core and every coil network are separate, so the coils stay outside the drawn core and attach at its pins. The interstage coupling capacitors have both plates on core pins, which is where a section model can cut the chain. Coils have at most three turns and 3 um of trace, because the coil model leaves out inter-turn capacitance.

## Layout

`layout/dunkar_core.tcl` draws the core in one Magic script from the kit's device generators, with the npn13G2 devices taken from the kit's KLayout PCell by `layout/kit_gds.py` (`make layout`). Each reference HBT sits beside its RF transistor, the DAC units are interleaved with dummies, the PMOS mirror pairs are interdigitated, the emitters reach a solid ground strap on both sides, each choke-return pin has its bypass and damper beside it, the MIM bottom plates sit on the quieter node, and the coil pins are labelled on TopMetal2 at the core's lower edge. The core is 564 by 265 um.

![dunkar_core layout](doc/dunkar_core_layout.png)

`signoff/core.toml` holds the core alone at tt, ss_hot and ff_cold: zero DRC errors, LVS matched, capacitance-only extraction, and an idle-current row (`core_idle` bench). The plot is drawn by `layout/render.py` (`make doc/dunkar_core_layout.png`).

## Trim

A production tester measures |S21| at 26.5, 33 and 40 GHz at code 333, at 1.2 V and 27 C. `trim/procedure.py` predicts every one of the 512 codes by adding the typical-corner gain change of each stage code from `trim/gain_table.csv`, and picks the flattest code whose predicted gains all reach the floor. Near ties within 0.1 dB go to the highest minimum gain. When no code reaches the floor, the code with the highest predicted minimum is returned and flagged. A missing, duplicated, non-numeric, non-finite or out-of-range reading stops the procedure with an error and no code.

The floor is 16 dB (`FLOOR_DB` in `trim/procedure.py`). It is the 13 dB that the design keeps at every corner plus the largest simulated drop from the tester's prediction to a corner's own supply and temperature (2.8 dB, ss process at ss_hot), rounded up, because the code is held after the tester. The command line and the `trim` bench use this value, and the exhaustive model search is to import the same constant.

The chosen code is then written and verified on the tester at 26.5, 30, 33, 37 and 40 GHz, because a gain peak can fall between the three table frequencies. The part passes when every verify reading reaches the floor, the five readings span 3 dB or less, and the readings at 26.5, 33 and 40 GHz agree with the prediction for the written code within 0.25 dB. Otherwise it fails with every reason that applies. The verify readings are checked as strictly as the tester readings, so a missing, duplicated, non-numeric, non-finite or out-of-range reading, or one at another frequency, stops the step with an error and no verdict.

On the test floor the procedure is called twice, first with the readings at code 333 and then with the same readings, the written code and the verify readings. Each readings file holds one `frequency_ghz gain_db` line per frequency, and both calls print `name = value` lines.

```
python3 trim/procedure.py readings.txt
python3 trim/procedure.py readings.txt --code 337 --verify verify.txt
```

| Exit code | Meaning |
|---|---|
| 0 | a code is chosen, or the part passes verify (`verify_pass = 1`) |
| 1 | the part fails verify (`verify_pass = 0`), with a `fail:` line for each reason |
| 2 | bad readings, code, table or options, with an `error:` line on stderr and no code or verdict |

The 0.25 dB tolerance lies above the largest prediction error that the `trim` bench sees at its four corners and below the steps of the high-order trim pins. The bench takes the verify readings at the tester's conditions with the chosen code, judges them with the same floor and prints the result, and the `trim_verify` row requires `verify_pass` to be 1. The reasons of a failure go to the bench's log.

| Corner | Code | Verify minus prediction at 26.5, 33, 40 GHz | verify_min_db | verify_spread_db | verify_pass |
|---|---|---|---|---|---|
| tt | 337 | 0.000, 0.000, 0.000 dB | 18.63 | 0.50 | 1 |
| ss_hot | 447 | -0.051, -0.023, -0.019 dB | 16.55 | 0.66 | 1 |
| ss_cold | 447 | -0.051, -0.023, -0.019 dB | 16.55 | 0.66 | 1 |
| ff_cold | 567 | +0.101, +0.059, +0.052 dB | 22.40 | 0.46 | 1 |

A stuck trim pin shows as a disagreement when its step, the largest change of the three table gains from `trim/gain_table.csv`, exceeds the tolerance plus the 0.10 dB prediction error. The pins divide as follows.

| Stuck pin | Step | Seen |
|---|---|---|
| bit 2 of every stage, bit 1 of stages 1 and 2 | 0.44 to 1.83 dB | at every code |
| bit 0 of stages 1 and 2, bit 1 of stage 3 | 0.37 to 0.58 dB at stage codes 0 to 3, 0.18 to 0.30 dB at 4 to 7 | at stage codes 0 to 3, and at 4 to 7 only where the prediction error adds to the step |
| bit 0 of stage 3 | 0.18 to 0.30 dB at stage codes 0 to 3, 0.08 to 0.12 dB at 4 to 7 | not reliably at 0 to 3, never at 4 to 7 |

A pin that is not seen moves the gain by 0.35 dB or less at the table frequencies, and the floor and spread checks still apply to the part as it runs. The held codes at the four corners all have stage 3 at code 7, where a stuck stage-3 bit 0 moves the gain by less than 0.1 dB.

`trim/gain_table.csv` is generated by `trim/make_table.py` (`make table`) from 25 typical-corner runs of the whole amplifier with the extracted core, and is committed with it.

## Benches and sign-off

Benches are plain ngspice decks under `benches/`. They feed the supply from {vdd} through 0.5 ohm and 0.5 nH, source IREF with a 1 Mohm parallel resistance, drive each trim pin through 1 kohm and take the RF ports at 50 ohm. Idle currents come from transients. `benches/rf.py` reads the S-parameter and noise files that the decks write and prints their figures. The noise figure is 1 plus the amplifier's input-referred noise over that of a 50 ohm source at 290 K, with the ports' own resistance noiseless, so a hot corner does not warm the source.

| Bench | What it runs |
|---|---|
| `sparam` | S-parameters from 1 to 100 GHz at code 333 |
| `trim` | tester readings at code 333 (corner process, 1.2 V, 27 C), the procedure, then S-parameters and noise at the chosen code and at 333 at the corner's supply and temperature |
| `stability` | mu from 1 to 100 GHz at codes 000 and 777 |
| `neutral` | the first stage alone between its base and the interstage 1 coupling cap, Rollett K from 1 to 100 GHz at stage-1 codes 0, 3 and 7, MAG at 34 GHz at code 3, and both again with the neutralization coil at 0.8 and 1.2 times its value |
| `stages` | stages 2 and 3, each alone with its loads between 50 ohm ports, Rollett K from 1 to 100 GHz at stage codes 0, 3 and 7 |
| `p1db` | the whole amplifier at 34 GHz and code 333, driven through 50 ohm with stepped available power, each level held until the output fundamental settles, up to the second level compressed by 1 dB; `benches/compression.py` reads the levels and prints the input 1 dB compression point |
| `power` | DC power at code 777 from a transient |
| `bias` | stage collector currents at code 333 from a transient, 20 mismatch samples |
| `dac` | trim DAC output at codes 0, 3 and 7 into a diode-connected npn13G2 |
| `coil` | Q at 35 GHz and self-resonance from Y11 of every coil that the design uses |
| `core_idle` | supply current of the core alone at code 333 (`signoff/core.toml`) |

Sign-off is the machine's `signoff` command, which the project needs and does not contain. It runs every bench at the four corners of `signoff/dunkar.limits.toml` (the locked limits, copied into the project) and holds each figure to its row. `signoff/dunkar.toml` names the cells, the benches, the project's own rows and a planted circuit fault; `signoff/core.toml` does the same for the drawn core with a planted layout fault. Only a last line of SIGNOFF PASS is signed off. While rows or parts stay open, the run ends SIGNOFF OPEN and `signoff/pending` lists each of them with its reason.

| Corner | Process | VCC | Temperature |
|---|---|---|---|
| `tt` | typical | 1.2 V | 27 C |
| `ss_hot` | slow, passives and HBT at wcs | 1.08 V | 85 C |
| `ss_cold` | slow, passives and HBT at wcs | 1.08 V | -40 C |
| `ff_cold` | fast, passives and HBT at bcs | 1.32 V | -40 C |

The two planted faults are patches under `tests/faults/`, each applied by `signoff` to a copy: a fourth turn on the neutralization coil, which the neutralization coil's self-resonance row catches, and a strap in the layout script that stops 0.25 um short of the neutralization branch resistor, a legal gap that leaves the branch open and that LVS catches.

## Use

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the unit tests (`tests/`) and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. The longest bench, `p1db`, takes about 9 minutes of CPU a corner at tt and ss_hot (`signoff sim` of its four corners at once), and a whole run has not been timed with that schedule. `make` draws the core, simulates the amplifier at the typical corner and redraws `doc/sparam_tt.png`. CI runs `.ci/run`, which installs what it needs and calls `make test`. The tools come with the machine: ngspice 45, Magic, the `signoff` command, the IHP SG13G2 PDK under `$PDK_ROOT` and a Python with the klayout module in `$PYTHON_EXE`.

## Crossings

`make crossings` runs the short benches once, outside CI, at three corners that the specification's ranges allow beyond the four sign-off corners: fast and hot at 1.08 V (`ff_hot_low`), slow and cold with the passives at bcs, and fast and cold with the passives at wcs (`crossings/dunkar_crossings.toml`), on the extracted core. Its output is kept in `crossings/results.txt`. In the last run every row held; mu was at least 1.098 and the |S21| minimum at least 15.7 dB at code 333, and only the stretch row for 1 dB of trimmed flatness was missed (1.25 dB, slow and cold with the passives at bcs).

## Documents

`doc/design_review.rst` holds the review of the plan and of the first circuit (R11 to R15) with the run that now covers each finding, `doc/failures.rst` the design failures met so far with their causes and fixes, and `doc/attempts/` the three recorded attempts at the input compression point.
