* fdota output noise by device group in unity-gain feedback (schematic only)
* The set-up is that of the noise bench. The summary names each device by its schematic
* instance, so the deck runs with --schematic only; a missing name is an ngspice error.
* benches/noise_split.tcl fills in the instances of each group from the cell netlist.

VDD vdd 0 {vdd}
VCM vcm 0 dc 0.9 ac 1
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
VFBP inn outp 0
VFBN inp outn 0
CLOAD outp outn {cload}

.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9


* ngspice 45 runs no noise analysis under KLU, so this deck keeps the default solver.
.control
set num_threads=1
op
noise v(outp,outn) VCM dec 20 1 1G 1

* INTEGRATED, 1 HZ TO 1 GHZ
* Each device term is an rms voltage, so the groups add squares.
setplot noise2
set dev = onoise_total.m.xdut.xcore
set nf = msky130_fd_pr__nfet_01v8
set pf = msky130_fd_pr__pfet_01v8
foreach g pair tail fixed controlled pcascode ncascode sink bias cmfb
  let {$g} = 0
  let {$g}_flicker = 0
end

foreach d @pair@
  let pair = pair + {$dev}.{$d}.{$nf}^2
  let pair_flicker = pair_flicker + {$dev}.{$d}.{$nf}.1overf^2
end
foreach d @tail@
  let tail = tail + {$dev}.{$d}.{$nf}^2
  let tail_flicker = tail_flicker + {$dev}.{$d}.{$nf}.1overf^2
end
foreach d @fixed@
  let fixed = fixed + {$dev}.{$d}.{$pf}^2
  let fixed_flicker = fixed_flicker + {$dev}.{$d}.{$pf}.1overf^2
end
foreach d @controlled@
  let controlled = controlled + {$dev}.{$d}.{$pf}^2
  let controlled_flicker = controlled_flicker + {$dev}.{$d}.{$pf}.1overf^2
end
foreach d @pcascode@
  let pcascode = pcascode + {$dev}.{$d}.{$pf}^2
  let pcascode_flicker = pcascode_flicker + {$dev}.{$d}.{$pf}.1overf^2
end
foreach d @ncascode@
  let ncascode = ncascode + {$dev}.{$d}.{$nf}^2
  let ncascode_flicker = ncascode_flicker + {$dev}.{$d}.{$nf}.1overf^2
end
foreach d @sink@
  let sink = sink + {$dev}.{$d}.{$nf}^2
  let sink_flicker = sink_flicker + {$dev}.{$d}.{$nf}.1overf^2
end
foreach d @bias_n@
  let bias = bias + {$dev}.{$d}.{$nf}^2
  let bias_flicker = bias_flicker + {$dev}.{$d}.{$nf}.1overf^2
end
foreach d @bias_p@
  let bias = bias + {$dev}.{$d}.{$pf}^2
  let bias_flicker = bias_flicker + {$dev}.{$d}.{$pf}.1overf^2
end
foreach d @cmfb_n@
  let cmfb = cmfb + {$dev}.{$d}.{$nf}^2
  let cmfb_flicker = cmfb_flicker + {$dev}.{$d}.{$nf}.1overf^2
end
foreach d @cmfb_p@
  let cmfb = cmfb + {$dev}.{$d}.{$pf}^2
  let cmfb_flicker = cmfb_flicker + {$dev}.{$d}.{$pf}.1overf^2
end

* The body of res_xhigh_po is a behavioural resistor, which carries no noise in ngspice.
* Only the two head resistors of each segment appear here.
let resistor = 0
foreach d @resistor@
  let resistor = resistor + onoise_total_r.xdut.xcore.{$d}.x0.rend1^2 + onoise_total_r.xdut.xcore.{$d}.x0.rend2^2
end

let grouped = 0
foreach g pair tail fixed controlled pcascode ncascode sink bias cmfb
  let uv2 = {$g}*1e12
  let fl_uv2 = {$g}_flicker*1e12
  echo "{$g}_uv2 = $&uv2"
  echo "{$g}_flicker_uv2 = $&fl_uv2"
  let grouped = grouped + {$g}
end
let uv2 = resistor*1e12
echo "resistor_uv2 = $&uv2"
let grouped = grouped + resistor
let uv2 = onoise_total^2*1e12
let vn = onoise_total*1e6
let other = (onoise_total^2 - grouped)*1e12
echo "total_uv2 = $&uv2"
echo "total_uv = $&vn"
echo "ungrouped_uv2 = $&other"

* FLICKER DENSITY AT 1 KHZ
* Point 60 of the sweep (20 per decade from 1 Hz) is 1 kHz, where the closed-loop gain
* is one, so these densities are also referred to the input.
setplot noise1
set dev = onoise.m.xdut.xcore
let pair = 0
let fixed = 0
let sink = 0
foreach d @pair@
  let pair = pair + {$dev}.{$d}.{$nf}.1overf[60]^2
end
foreach d @fixed@
  let fixed = fixed + {$dev}.{$d}.{$pf}.1overf[60]^2
end
foreach d @sink@
  let sink = sink + {$dev}.{$d}.{$nf}.1overf[60]^2
end
let f = frequency[60]
echo "flicker_at_hz = $&f"
foreach g pair fixed sink
  let nv = sqrt({$g})*1e9
  echo "{$g}_flicker_1k_nv = $&nv"
end
.endc
.end
