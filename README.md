# Dunkar

Dunkar is a receive gain block for the front end of a 26.5 to 40 GHz radar sensor. It is a hard macro in IHP SG13G2 with three cascaded common-emitter npn13G2 stages. The first stage is neutralized by a coil and a cap_cmim from base to collector, and the interstage and output matches are staggered across the band so the cascade is flat. Each stage is biased by a Vbe-referenced mirror from a 10 uA reference through its own 3-bit current-steering DAC, and a production procedure picks the nine trim bits from three gain readings. The supply is 1.08 to 1.32 V and the temperature range is -40 to 85 C.

```
        IREF (10 uA in)         TRIM1[2:0]        TRIM2[2:0]        TRIM3[2:0]
             |                      |                 |                 |
         bias_ref ------------> trim_dac 1 ------> trim_dac 2 ------> trim_dac 3
                                    |                 |                 |
                                 Qref 1            Qref 2            Qref 3
                                    |                 |                 |
 RFIN -> input match -> Q1 + Lneut -> interstage 1 -> Q2 -> interstage 2 -> Q3 -> output match -> RFOUT
                        + stabilizer
```

## Results

Every figure below comes from one `signoff run signoff/dunkar.toml` on the schematic netlist (the core is not drawn yet), with the bench named in the last column and the corners of the table under Benches and sign-off. The trimmed code is picked by the procedure from tester readings at the corner's process, 1.2 V and 27 C, and held: 305 at tt, 106 at ss_hot and ss_cold, 712 at ff_cold.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| \|S21\| minimum, code 333 | at least 10 dB | 29.6 |  |  |  | `sparam` |
| \|S21\| minimum, trimmed code | at least 10 dB | 28.5 | 22.3 | 27.3 | 35.6 | `trim` |
| flatness, trimmed code | at most 3 dB | 1.09 | 1.14 | 1.28 | 0.85 | `trim` |
| flatness, code 333 | printed | 0.92 | 1.20 | 1.45 | 1.17 | `trim` |
| \|S11\| maximum, trimmed code | at most -6 dB | -11.2 | -10.5 | -10.6 | -12.3 | `trim` |
| \|S22\| maximum, trimmed code | at most -6 dB | -11.8 | -12.5 | -11.0 | -11.2 | `trim` |
| noise figure at 34 GHz, trimmed code | at most 7 dB | 3.75 | 5.04 | 3.56 | 2.57 | `trim` |
| mu minimum, 1 to 100 GHz, trimmed code | above 1 | 1.114 | 1.109 | 1.108 | 1.122 | `trim` |
| mu minimum, code 000 | above 1 | 1.114 | 1.109 | 1.108 | 1.122 | `stability` |
| mu minimum, code 777 | above 1 | 1.114 | 1.109 | 1.108 | 1.121 | `stability` |
| stage-1 Rollett K minimum, codes 0, 3, 7 | above 1 | 1.396 | 1.683 | 1.329 | 1.205 | `neutral` |
| DC power, code 777 | at most 32 mW (tt only) | 24.1 |  |  |  | `power` |

Bands are 26.5 to 40 GHz and flatness is the peak-to-peak |S21| there. The stretch row for 1 dB of trimmed flatness is met at ff_cold and missed at the other three corners. The untrimmed stage-current spread (sigma over mean of 20 mismatch samples at tt, `bias` bench, code 333) is 11.3 % for stage 1, 10.1 % for stage 2 and 5.8 % for stage 3. The nominal stage currents at tt are 2.95, 4.08 and 5.75 mA (`bias` bench without mismatch). The model rows (gain agreement, trim against exhaustive search, best-code flatness, IP1dB) have no bench yet and are listed in `signoff/pending`.

![S-parameters at tt, code 333](doc/sparam_tt.png)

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
| `dunkar` | top level: the core, its coil networks and the estimated core wiring |
| `dunkar_core` | Q1 to Q3 (npn13G2, Nx 5, 7 and 10), their Nx=1 reference HBTs with rppd base feeds, bias filter caps, cap_cmim DC blocks, the neutralization DC block and branch resistor, the stage-1 collector stabilizer, supply bypass, `bias_ref` and three `trim_dac` |
| `bias_ref` | IREF into an NMOS diode, filtered gate line to the three DACs |
| `trim_dac` | seven fixed and 1, 2 and 4 steered NMOS unit sinks, PMOS output mirror of about 10 |
| `coil` | lumped pi model (Ls, Rs, Cox, Csub, Rsub) with Rs solved for a Q of 12 at 35 GHz from Y11 |
| `input_match`, `neutral_coil`, `interstage1`, `interstage2`, `output_match` | coil networks between core pins, with an estimated 15 pH and 0.3 ohm ground return at each emitter pin |
| `core_wiring` | estimated wiring capacitance of the core's RF nets, used until the core is drawn and extracted |

The core and every coil network are separate, so the coils stay outside the drawn core and attach at its pins. The interstage coupling capacitors have both plates on core pins, which is where a section model can cut the chain.

## Trim

A production tester measures |S21| at 26.5, 33 and 40 GHz at code 333, at 1.2 V and 27 C. `trim/procedure.py` predicts every one of the 512 codes by adding the typical-corner gain change of each stage code from `trim/gain_table.csv`, and picks the flattest code whose predicted gains all reach 13.5 dB. Near ties within 0.1 dB go to the highest minimum gain. When no code reaches the floor, the code with the highest predicted minimum is returned and flagged. A missing, duplicated, non-numeric, non-finite or out-of-range reading stops the procedure with an error and no code.

The floor is above the specification's 10 dB because the code is held after the tester. The largest simulated drop from the tester's prediction to a corner's own supply and temperature is 3.0 dB (ss process, from 1.2 V and 27 C to ss_hot at code 106, `trim` bench), and 0.5 dB is kept as margin.

`trim/gain_table.csv` is generated by `trim/make_table.py` (`make table`) from 25 typical-corner runs of the whole amplifier, and is committed with it.

## Benches and sign-off

Benches are plain ngspice decks under `benches/`. They feed the supply from {vdd} through 0.5 ohm and 0.5 nH, source IREF with a 1 Mohm parallel resistance, drive each trim pin through 1 kohm and take the RF ports at 50 ohm. Idle currents come from transients. `benches/rf.py` reads the S-parameter and noise files that the decks write and prints their figures. The noise figure is 1 plus the amplifier's input-referred noise over that of a 50 ohm source at 290 K, with the ports' own resistance noiseless, so a hot corner does not warm the source.

| Bench | What it runs |
|---|---|
| `sparam` | S-parameters from 1 to 100 GHz at code 333 |
| `trim` | tester readings at code 333 (corner process, 1.2 V, 27 C), the procedure, then S-parameters and noise at the chosen code and at 333 at the corner's supply and temperature |
| `stability` | mu from 1 to 100 GHz at codes 000 and 777 |
| `neutral` | the first stage alone between its base and the interstage 1 coupling cap, Rollett K from 1 to 100 GHz at stage-1 codes 0, 3 and 7, MAG at 34 GHz at code 3 |
| `power` | DC power at code 777 from a transient |
| `bias` | stage collector currents at code 333 from a transient, 20 mismatch samples |
| `dac` | trim DAC output at codes 0, 3 and 7 into a diode-connected npn13G2 |
| `coil` | Q at 35 GHz of a 0.1 nH and a 2.5 nH coil from Y11 |

Sign-off is the machine's `signoff` command, which the project needs and does not contain. It runs every bench at the four corners of `signoff/dunkar.limits.toml` (the locked limits, copied into the project) and holds each figure to its row. `signoff/dunkar.toml` names the cells, the benches and the project's own rows. Only a last line of SIGNOFF PASS is signed off. While rows or parts stay open, the run ends SIGNOFF OPEN and `signoff/pending` lists each of them with its reason.

| Corner | Process | VCC | Temperature |
|---|---|---|---|
| `tt` | typical | 1.2 V | 27 C |
| `ss_hot` | slow, passives and HBT at wcs | 1.08 V | 85 C |
| `ss_cold` | slow, passives and HBT at wcs | 1.08 V | -40 C |
| `ff_cold` | fast, passives and HBT at bcs | 1.32 V | -40 C |

## Use

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the unit tests (`tests/`) and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. `make` simulates the amplifier at the typical corner and redraws `doc/sparam_tt.png`. CI runs `.ci/run`, which installs what it needs and calls `make test`. The tools come with the machine: ngspice 45, the `signoff` command and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Crossings

`make crossings` runs the short benches once, outside CI, at three corners that the specification's ranges allow beyond the four sign-off corners: fast and hot at 1.08 V (`ff_hot_low`), slow and cold with the passives at bcs, and fast and cold with the passives at wcs (`crossings/dunkar_crossings.toml`). Its output is kept in `crossings/results.txt`. In the last run every row held, and only the stretch row for 1 dB of trimmed flatness was missed (1.20 dB, fast and cold with the passives at wcs).

## Documents

`doc/design_review.rst` holds the review of the plan, and `doc/failures.rst` the design failures met so far with their causes and fixes.
