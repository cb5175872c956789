# bidgm

bidgm is a gm/ID sizing tool for analog blocks on the open sky130A PDK, written in Tcl 8.6. It drives ngspice, xschem and Magic, and hands every block to the sign-off command `signoff`. The tool is proved on one product, a fully differential CTIA photodiode readout for a small space payload. Its central block is `fdota`, a folded-cascode fully differential OTA.

The first block is sized and drawn by hand (cells/, layout/) so that the topology, the testbenches and the sign-off flow are proven before the tool writes them. The sizing is explained in doc/fdota_sizing.md, and the design-review findings with the run that covers each are in doc/design_review.rst.

## Set-up

```
make            # draw fdota_core and fdota in Magic, then signoff run signoff/ota.toml
make check      # the project's own tests, the antenna check of both cells and the method cross-checks
```

`make check` is the test command that CI runs. `.ci/run` installs what the flow needs and runs both.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the bidgm command and its tests |
| ngspice 45 | every simulation |
| Magic 8.3 | layout from the kit's device generators, extraction |
| netgen | LVS, run by signoff |
| KLayout | DRC, run by signoff |
| signoff | sign-off of the block: DRC, LVS, extraction, every specification row at every corner |

The sky130A PDK is found under `$PDK_ROOT` (default /opt/pdk).

## Sign-off

`signoff run signoff/ota.toml` judges the block. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its figure and reason. The specification's limits are in the locked signoff/ota.limits.toml and are never edited here. signoff/ota.toml adds the benches, the cells, the corner crossings and the project's own rows.

## Repository

| path | contents |
|---|---|
| `bin/bidgm`, `lib/bidgm/` | the command and its Tcl package |
| `cells/` | hand netlists of `fdota_core` and `fdota` |
| `layout/` | Magic Tcl that draws both cells into build/gds |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `spec/` | hand values that the method checks compare with |
| `doc/` | sizing note and design-review table |
| `tests/` | tcltest suites and their cases |
