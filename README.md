# kahtune

kahtune sizes a complementary cross-coupled LC VCO on IHP SG13G2 for least layout area against a fixed specification, proves the chosen point in ngspice, and carries it through layout, extraction and sign-off. The Vtune pad front-end that feeds the VCO is sized and signed off the same way in a later release.

The specification is `signoff/vco.limits.toml` (and `signoff/frontend.limits.toml` for the front-end). Both are locked copies and are never edited here. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Two commands

On a fresh machine of the project's kind (Debian with the IHP SG13G2 kit in `$PDK_ROOT`, ngspice, Magic, Netgen and KLayout on the path), from the repository root:

| Command | What it does |
|---|---|
| `make size` | the main job: sets up `.venv` and searches for the least-area vco_core that meets the embedded default specification (`signoff/vco.limits.toml`), screening candidates on the equation model, simulating the survivors' schematics in ngspice at five corners and taking the least-area passing ones through layout, extraction and all seven corners; it writes `design/vco_core.toml` only for a candidate that passes there, and always writes `build/size/report.txt` (`doc/sizing.rst`) |
| `make test` | sets up `.venv`, runs pytest, builds the schematic, the device fit, the layout and the extraction from source, runs `make check-isf`, `make bias`, `signoff run signoff/vco.toml`, `make voltages` and `make pn-breakdown` |

`.ci/run` installs the system packages it uses and calls `make test`, then prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command of this machine. It judges what the project builds (DRC, LVS, extraction, the specification over corners and mismatch, the planted faults) and is the project's sign-off. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## The committed design point

The committed point has an NMOS pair of 44/0.22 um, a PMOS pair of 100/0.18 um, a 1:24 mirror of 48/2.0 um units with no tail-gate low-pass, varactors of 344/0.3 um on the tank nodes and a four-turn inductor2 (w 10 um, d 160 um). Both pairs and both varactors are simulated on the kit's RF MOS card, one finger repeated by the kit device's m, in the schematic and in the project's extraction, which carries the resistance of the tank wires (`doc/varactor.rst`, `doc/extraction.rst`). It meets every row of the specification at all seven corners on the project's extracted netlist, and misses the two stretch rows. The worst figures, from `make signoff` on the working tree over commit e2d7cae on 2026-12-25 at 21:12 UTC and read alike by the timed CI run at bb80325 (26 min 14 s on two cores, `doc/timing.rst`), are:

| Row | Limit | Worst |
|---|---|---|
| tuning_low, tuning_high | band over Vtune 0 to 1.2 V covers 2.45 to 2.75 GHz | 2.3650 GHz at ss_0, 2.8004 GHz at ff_0 |
| core_current | at most 2.5 mA | 2.3647 mA at ff_85, Vtune 0 |
| amplitude | at least 0.6 V | 1.023 V at ff_85, Vtune 0 |
| area | at most 150,000 um2 | 137,608 um2 |
| mc_frequency, mc_amplitude | 30 samples in 2.45 to 2.75 GHz, at least 0.6 V | 2.7159 to 2.7209 GHz, at least 1.166 V |
| startup | loop gain at least 2 | 2.113 at ss_85, Vtune 0 |
| phase_noise | at most -110 dBc/Hz at 1 MHz | -110.76 dBc/Hz at ff_85, Vtune 1.2 V, met at all 21 points |

The figures hold at vdd = 1.2 V, with outp and outn unloaded, vtune driven from a source of low impedance up to twice the carrier, and ibias from a noiseless 100 uA source. The known limits of `doc/report.rst` say what each of these changes.

The point was sized outside the search. The phase noise at the band's top came from the tank's common mode: a slow current into the tank moved the swing, and the swing moved the frequency through the pairs' capacitance. The 1:24 tail drives the swing against the supply, where it barely follows the current, and the longer pairs cut their flicker. The search cannot represent this point yet (`signoff/pending`). `doc/report.rst` gives the margins, the steering measurement and the attempts, the breakdown of the phase noise and the known limits, `doc/varactor.rst` the hand checks of the RF card, `doc/phase_noise.rst` the start-up and phase-noise benches, `doc/benches.rst` the benches, and `doc/first_design_point.rst` the sizing of the first point.

## The area search

`make size` searches the design vector (mirror ratio and unit, both pairs' widths and fingers, the varactor, the low-pass's R and C, and the spiral's w, s, d and turns) for the least floorplan box. Each candidate is screened on the equation model, simulated on its schematic at tt_27, ss_0, ss_85, ff_0 and ff_85 if it passes, and the least-area ones that pass there go through layout, extraction and all seven corners. `SIZE_FLAGS` passes options, for example `make size SIZE_FLAGS="--method pymoo --seed 2 -j 2"`. The methods are optuna (TPE, the default), pymoo (a genetic algorithm), archive (the heuristic of "Optimizing LC VCO Performances Through a Heuristic", section 4) and random, and `make compare` runs each on the screen stage with five seeds (`doc/compare.txt`). `doc/sizing.rst` describes the stages, the schematic-to-extracted correction, the driver and the report.

The default run (60 schematic evaluations, at commit 5c7c282 on 2026-12-25) took 37 min 9 s on two cores. None of its candidates passed the schematic stage (39 missed tuning_high at ff_0, 18 the tail drain at ss_0, 3 the amplitude), so it left `design/vco_core.toml` as it was and exited with status 1. Its report is `doc/size_report.txt`. That run was made with the tank on the kit's default MOS card, and the committed point is still one sized outside the search.

## Phase noise checks

`make check-isf` runs the full impulse-sensitivity form at tt_27 and mid-band, checks its linearity, holds the short form of the signoff bench to it, holds the sum of the tank's own sources to eq. 21 within 3 dB, prints the sum by device and kind, and computes the bias network's low-frequency path through the mean of Gamma at the tail and through the measured frequency pushing. It runs in CI, and so does `make pn-breakdown`, which prints the breakdown where signoff's pn bench read worst. `make bias` judges the tail-gate low-pass at every corner (its noise against the tail's own, the leakage drop across RF) and reports the bias network's power-up settling time (`doc/bias.txt`). `make voltages` holds the largest terminal-pair voltage and the largest PMOS junction forward bias that signoff's osc runs printed to 1.6 V and 0.3 V (`doc/benches.rst`). `make steer` measures at the band ends of tt_27, ss_0 and ff_85 how the tank's common mode and amplitude reach the frequency and splits the phase noise by lever (`doc/steer.txt`), and `make attempts` runs it on the schematic of each recorded phase-noise attempt of `design/attempts` (`doc/attempts/`), both outside CI. `make trnoise` runs one transient-noise simulation at tt_27 and mid-band, about 1.6 CPU-hours, as the second simulation of the figure, outside CI. Its committed run (`doc/trnoise.txt`, 2026-12-25) was made on the point without the low-pass and read -106.67 dBc/Hz against -106.08 dBc/Hz from the full ISF form of the CI run at 7f4f95a.

## Equation model

The sizing's first stage is the equation model of "Optimizing LC VCO Performances Through a Heuristic", section 4.2, with device constants fitted to the kit at the seven corners by `make fit`. `make agreement` holds it against the schematic in ngspice at tt_27, ss_0, ss_85 and ff_85. At the committed point (run at commit 94a1c9d, `doc/model_agreement.txt`) the band's bottom agrees within 1.4%, the band's top within 2.5%, the core current within 12.5% and the loop gain within 18.5%, while the amplitude reads up to 39.1% low. `doc/model.rst` describes the miss, and the device fit on the kit's RF card that the model takes.

## Packages

The Python package needs numpy, scipy, jinja2, spicelib, gdstk, klayout, optuna, pymoo and sqlalchemy (which the search's storage uses directly) from PyPI, and pytest for the tests. `make setup` installs them into `.venv`. Every package that the issue named is served by PyPI.

## Layout of the repository

| Path | Contents |
|---|---|
| `design/vco_core.toml` | the design point, read and written only by `kahtune/design.py` |
| `kahtune/netlist/` | the schematic template and its generator, and the osc bench's template (`make netlists`, `make schematic`) |
| `cells/vco_core.spice` | the generated schematic, committed |
| `models/inductor2.lib` | the project's lumped model of the kit's inductor2 spiral |
| `kahtune/model/` | the inductor model in Python, the second inductance calculation, the equation model, the device fit (`make fit`) and the model's comparison with the schematic (`make agreement`) |
| `models/sg13g2_lv_fit.toml` | the fitted device constants, generated by `make fit` and rebuilt in CI |
| `benches/model/` | the schematic loop-gain deck that the comparison runs |
| `benches/vco/` | the ngspice testbenches that signoff runs (`osc.sp` is generated from the schematic and committed) |
| `kahtune/voltages.py` | the device-voltage rows of the osc bench from signoff's last run (`make voltages`) |
| `kahtune/sim/` | ngspice runs, raw files, corners and deck headers, and the reader of the core's netlist with its DC operating point, shared by `kahtune/isf/` and `kahtune/bias/` |
| `kahtune/isf/` | phase noise by the impulse-sensitivity function (bench `pn`, `make check-isf`, `make pn-breakdown`, `make steer`), with the noise-source benches and the slow paths of the sum (the pushing runs of the tail and the runs of coupled varactor nets), and the transient-noise run (`make trnoise`) |
| `kahtune/bias/` | the bias networks and their own benches: the tail-gate network's noise and dc transfer, the noise of coupled varactor nets' bias, and the rules and power-up bench of the tail-gate low-pass (`make bias`) |
| `kahtune/layout/` | the layout script (`make layout`, writes `build/gds/vco_core.gds`) |
| `kahtune/size/` | the area search: the design vector, the screen, schematic and extracted stages, the correction (`make correction`, writes `models/correction.toml`), the methods and the driver (`make size`, `make compare`) |
| `kahtune/pex/` | the project's own extraction (`make pex`, writes `build/pex/vco_core.spice`), and the band of the extracted netlist in the ng form of the RF card and with pre_layout=1 (`make bands`, `doc/bands.txt`) |
| `signoff/` | the specification, the sign-off configuration and the open items |
| `tests/` | pytest tests, own cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and the reports |
