# amires

amires sizes transformer-coupled resonator loads for mm-wave amplifiers and proves them on a 28 GHz LNA in IHP SG13G2. It is a Tcl package and command for plain tclsh 8.6. It reads design records, draws the layout with Magic Tcl, writes the LVS netlists, runs ngspice through control scripts, and makes its own extraction of cells that hold the kit's inductor devices.

The first block is `xfmr1`, the nested transformer of the stage-1 Z11 load. Its design note is doc/xfmr1.md.

## Set-up

The machine needs Tcl, GNU make, Magic, ngspice, KLayout's Python module and the IHP SG13G2 kit:

    apt-get install -y --no-install-recommends tcl make rsync
    export PDK_ROOT=/opt/pdk PYTHON_EXE=/opt/eda/bin/python3

PDK_ROOT must hold ihp-sg13g2, and PYTHON_EXE must be a Python with the klayout module.

## Use

    make          # builds every view from the design records and prints what it wrote
    make test     # the tests, ending with 'N passed, N failed'

`make` writes the GDS to build/gds/, the netlists to cells/ (committed, written by `amires netlist`) and the own extractions to build/extracted/. `tclsh bin/amires` with no argument lists the subcommands.

## Sign-off

The project needs the command `signoff`, which is installed on the machine and is not part of this repository:

    signoff run signoff/lna.toml

Only a run whose last line is `SIGNOFF PASS` is signed off. Until then, everything that is not met is listed in signoff/pending with its reason, and the verdict is `SIGNOFF OPEN`. The specification is signoff/lna.limits.toml, a locked copy that is never edited here.

## Layout of the repository

| folder | contents |
|---|---|
| bin/amires | the command |
| lib/amires/ | the package: record, coil model, netlist, layout, extraction, checks |
| layout/ | Magic Tcl generators and the KLayout scripts that mark and measure the GDS |
| designs/ | design records |
| models/ | the models of the kit's inductor devices (spice.include of the sign-off) |
| cells/ | LVS netlists written by `amires netlist` |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| tests/ | tcltest files; tests/cases/ holds the project's own test inputs |
| doc/ | design notes and the review table |

CI is .ci/run.
