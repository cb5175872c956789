* fdota integrated differential output noise in unity-gain feedback
* VCM carries the AC stimulus of the output noise, whose input-referred part is not used. The
* input-referred density is taken from a second analysis with its input in the feedback path.

VDD vdd 0 {vdd}
VCM vcm 0 dc 0.9 ac 1
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
VFBP inn outp dc 0 ac 0
VFBN inp outn 0
CLOAD outp outn {cload}

* The extracted netlist can settle on a false DC solution with the outputs above VDD,
* at some corners and mismatch samples. The nodesets start Newton near the real one.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9


* ngspice 45 runs no noise analysis under KLU, so this deck keeps the default solver.
.control
set num_threads=1
op
noise v(outp,outn) VCM dec 20 1 1G
setplot noise2
let vn = onoise_total*1e6
echo "vn_out_uv = $&vn"

* INPUT-REFERRED DENSITY
* VFBP is the input of the second analysis, with the stimulus of VCM taken off. One point a
* decade puts 1 kHz and 100 kHz first and last in the spectrum, the plot before the integral.
alter VCM acmag=0
alter VFBP acmag=1
noise v(outp,outn) VFBP dec 1 1k 100k
setplot previous
let vin_1k = inoise_spectrum[0]*1e9
let vin_100k = inoise_spectrum[2]*1e9
echo "vn_in_1k_nv = $&vin_1k"
echo "vn_in_100k_nv = $&vin_100k"
.endc
.end
