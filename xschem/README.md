# xschem views

Every file here is written from the tool's sizing by `bin/bidgm sch build/ota.par` and must not be edited by hand. `signoff run` holds each one equal to the copy that `make schematics` writes into build/xschem from the same .par.

The schematics use the device symbols of sky130A and open from this folder:

```
cd xschem && xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc fdota.sch
```

| file | contents |
|---|---|
| `fdota_core.sch`, `fdota_core.sym` | the core with the CMFB loop broken at CMC and CMG, a MOS finger per instance |
| `fdota.sch`, `fdota.sym` | the released OTA, CMG strapped to CMC |
| `bench_*.sch` | the benches of benches/, with the reference current and the op bench's replica taken from the .par |
