# sky130A devices and the lookup-table sweeps of bidgm.

namespace eval tech {
    variable kit sky130A
    variable library libs.tech/combined/sky130.lib.spice

    # DEVICES
    # inner is the BSIM4 instance inside the kit's subcircuit, for @m probes. lmin and lmax are
    # the least and greatest drawn length in um. The kit's model bins end just outside them, and
    # ngspice finds no model for a length past a bin.
    variable devices {
        nfet_01v8 {model sky130_fd_pr__nfet_01v8 inner msky130_fd_pr__nfet_01v8 polarity n lmin 0.15 lmax 20}
        pfet_01v8 {model sky130_fd_pr__pfet_01v8 inner msky130_fd_pr__pfet_01v8 polarity p lmin 0.15 lmax 20}
    }

    # SWEEP GRID
    # Each axis is {first last step}, in magnitudes from the source: VGS, VDS and VSB of an nfet,
    # VSG, VSD and VBS of a pfet.
    variable width 10
    variable grid {
        vgs {0 1.8 0.025}
        vds {0.05 1.8 0.05}
        vsb {0 0.6 0.15}
    }

    # NARROW SWEEP
    # The cascode bias diodes need more gate drive at 5 uA than a 10 um finger gives, and a
    # narrow device is not a tenth of a wide one, so they get tables of their own.
    variable narrow {
        w 1
        l {1 2 3 4}
    }

    # SWITCH SWEEP
    # The CTIA reset switch sits at the common mode with its body at a rail.
    variable switch {
        l 0.15
        vsb {
            nfet_01v8 {0 1.2 0.15}
            pfet_01v8 {0 1.98 0.165}
        }
    }
}
