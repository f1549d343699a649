# kahtune

kahtune sizes a complementary cross-coupled LC VCO on IHP SG13G2 for least layout area against a fixed specification, proves the chosen point in ngspice, and carries it through layout, extraction and sign-off. The Vtune pad front-end that feeds the VCO is sized and signed off the same way in a later release.

The specification is `signoff/vco.limits.toml` (and `signoff/frontend.limits.toml` for the front-end). Both are locked copies and are never edited here. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Two commands

On a fresh machine of the project's kind (Debian with the IHP SG13G2 kit in `$PDK_ROOT`, ngspice, Magic, Netgen and KLayout on the path), from the repository root:

| Command | What it does |
|---|---|
| `make size` | the main job: builds the schematic, layout and extraction of the committed design point `design/vco_core.toml`, evaluates it against the embedded default specification at the sizing corners (tt_27, ss_0, ss_85, ff_85) and writes `build/size/report.txt`; the area optimiser that will write the design point is not built yet |
| `make test` | sets up `.venv`, runs pytest, builds the schematic, layout and extraction from source and runs `signoff run signoff/vco.toml` |

`.ci/run` installs the system packages it uses and calls `make test`, then prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command of this machine. It judges what the project builds (DRC, LVS, extraction, the specification over corners and mismatch, the planted faults) and is the project's sign-off. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## First design point

The committed point meets every measured row of the specification at all seven corners on the project's extracted netlist. The worst figures, from the timed CI run at commit eb022ea on 2026-12-24 (`doc/timing.rst`), are:

| Row | Limit | Worst |
|---|---|---|
| tuning_low, tuning_high | band over Vtune 0 to 1.2 V covers 2.45 to 2.75 GHz | 2.2158 GHz at ss_0, 2.7964 GHz at ff_0 |
| core_current | at most 2.5 mA | 1.0023 mA at ff_85 |
| amplitude | at least 0.6 V | 0.744 V at ff_85 |
| area | at most 150,000 um2 | 98,601 um2 |
| mc_frequency, mc_amplitude | 30 samples in 2.45 to 2.75 GHz, at least 0.6 V | 2.6653 to 2.6769 GHz, at least 1.0647 V |

Phase noise and start-up are not benched yet. `doc/report.rst` gives the margins and the known limits, and `doc/first_design_point.rst` the sizing.

## Packages

The Python package needs numpy, scipy, jinja2, spicelib, gdstk and klayout from PyPI, and pytest for the tests. `make setup` installs them into `.venv`. Optuna and pymoo, which the sizing will use, are served by PyPI and are added with the optimiser.

## Layout of the repository

| Path | Contents |
|---|---|
| `design/vco_core.toml` | the design point |
| `kahtune/netlist/` | the schematic template and its generator (`make netlists`, `make schematic`) |
| `cells/vco_core.spice` | the generated schematic, committed |
| `models/inductor2.lib` | the project's lumped model of the kit's inductor2 spiral |
| `kahtune/model/` | the inductor model in Python and the second inductance calculation |
| `benches/vco/` | the ngspice testbenches that signoff runs |
| `kahtune/layout/` | the layout script (`make layout`, writes `build/gds/vco_core.gds`) |
| `kahtune/pex/` | the project's own extraction (`make pex`, writes `build/pex/vco_core.spice`) |
| `signoff/` | the specification, the sign-off configuration and the open items |
| `tests/` | pytest tests, own cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and the reports |
