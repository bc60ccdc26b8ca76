# Andrive

Andrive draws a row of 3.3 V thick-oxide cells for IHP SG13G2 from the kit's own rule values. The cells use `sg13_hv_nmos` and `sg13_hv_pmos` at L = 0.45 um and are meant for driving `sg13g2_io` pads and long 3.3 V nets. Each cell comes with a layout, a CDL schematic, a LEF abstract and a Verilog model.

## Cells

| cell | function | ports | size (um) |
|---|---|---|---|
| hvinv_1 | Y = !A | A Y VDD VSS | 1.44 × 6.72 |
| hvinv_4 | Y = !A | A Y VDD VSS | 4.32 × 6.72 |
| hvbuf_4 | X = A, two stages | A X VDD VSS | 5.76 × 6.72 |
| hvtap | ties only | VDD VSS | 0.96 × 6.72 |
| hvtie | HI = 1, LO = 0, no gate on a rail | HI LO VDD VSS | 1.44 × 6.72 |
| hvfill_1 | rails, wells and ThickGateOx only | VDD VSS | 0.48 × 6.72 |

The row template, with every value and the rules that bound it, is described in `doc/template.rst`. The drawing path of each cell and the known differences between the kit's rule values and PDKMaster's are listed in `doc/provenance.rst`.

## Set-up

On a fresh machine two commands are needed.

```
make        # builds the library: layouts, LEF, Verilog and the extracted netlists
make test   # builds what it needs, runs every test and the sign-off
```

Each makes its own virtual environment in `.venv` with a Python 3.12 interpreter, which `tools/find-python` looks for on PATH and under pyenv and prints. `PDK_ROOT` must name the folder that holds `ihp-sg13g2`. The packages are PDKMaster, c4m-flexcell, c4m-pdk-ihpsg13g2 and klayout, all as the architecture names them.

`make views` copies the rebuilt LEF, Verilog and template document over the committed ones after a change to the generators.

## Sign-off

The project needs the sign-off tool `signoff`, which must be on PATH together with KLayout, Magic, Netgen and ngspice. `make test` ends with `signoff run signoff/andrive.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also holds a `plan:` row for each cell, figure and fault of the specification that is not built yet. No release is cut while that list holds a row.

## Repository

| folder | holds |
|---|---|
| `andrive/` | the Python package: rule table, template, catalogue, the two drawing paths, LEF and Verilog writers |
| `cells/` | the CDL schematic of every cell, written apart from the layout |
| `views/` | committed LEF and Verilog, each naming the command that made it |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | template, provenance and design review |
| `tests/` | pytest tests, `cases/` for inputs written here, `faults/` for the planted faults |
| `tools/` | the interpreter search and the step timer |
