* fdota output noise by device group in unity-gain feedback (schematic only)
* The set-up is that of the noise bench. The summary names each device by its schematic
* instance, so the deck runs with --schematic only; a missing name is an ngspice error.

VDD vdd 0 {vdd}
VCM vcm 0 dc 0.9 ac 1
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
VFBP inn outp 0
VFBN inp outn 0
CLOAD outp outn {cload}

.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9

.control
set num_threads=1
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

foreach k 1 2 3 4 5 6 7 8
  let pair = pair + {$dev}.xm1_{$k}.{$nf}^2 + {$dev}.xm2_{$k}.{$nf}^2
  let pair_flicker = pair_flicker + {$dev}.xm1_{$k}.{$nf}.1overf^2 + {$dev}.xm2_{$k}.{$nf}.1overf^2
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let tail = tail + {$dev}.xm0_{$k}.{$nf}^2
  let tail_flicker = tail_flicker + {$dev}.xm0_{$k}.{$nf}.1overf^2
end
foreach k 1 2 3 4 5 6 7 8 9 10
  let fixed = fixed + {$dev}.xm3f_{$k}.{$pf}^2 + {$dev}.xm4f_{$k}.{$pf}^2
  let fixed_flicker = fixed_flicker + {$dev}.xm3f_{$k}.{$pf}.1overf^2 + {$dev}.xm4f_{$k}.{$pf}.1overf^2
end
foreach k 1 2 3
  let controlled = controlled + {$dev}.xm3c_{$k}.{$pf}^2 + {$dev}.xm4c_{$k}.{$pf}^2
  let controlled_flicker = controlled_flicker + {$dev}.xm3c_{$k}.{$pf}.1overf^2 + {$dev}.xm4c_{$k}.{$pf}.1overf^2
  let pcascode = pcascode + {$dev}.xm5_{$k}.{$pf}^2 + {$dev}.xm6_{$k}.{$pf}^2
  let pcascode_flicker = pcascode_flicker + {$dev}.xm5_{$k}.{$pf}.1overf^2 + {$dev}.xm6_{$k}.{$pf}.1overf^2
  let ncascode = ncascode + {$dev}.xm7_{$k}.{$nf}^2 + {$dev}.xm8_{$k}.{$nf}^2
  let ncascode_flicker = ncascode_flicker + {$dev}.xm7_{$k}.{$nf}.1overf^2 + {$dev}.xm8_{$k}.{$nf}.1overf^2
  let sink = sink + {$dev}.xm9_{$k}.{$nf}^2 + {$dev}.xm10_{$k}.{$nf}^2
  let sink_flicker = sink_flicker + {$dev}.xm9_{$k}.{$nf}.1overf^2 + {$dev}.xm10_{$k}.{$nf}.1overf^2
end
foreach d xmb xmbc xmn2 xmn3 xmn4_1 xmn4_2 xmn4c_1 xmn4c_2
  let bias = bias + {$dev}.{$d}.{$nf}^2
  let bias_flicker = bias_flicker + {$dev}.{$d}.{$nf}.1overf^2
end
foreach d xmp2 xmp3 xmp4_1 xmp4_2 xmp4c_1 xmp4c_2
  let bias = bias + {$dev}.{$d}.{$pf}^2
  let bias_flicker = bias_flicker + {$dev}.{$d}.{$pf}.1overf^2
end
foreach d xmc1 xmc2 xmc0_1 xmc0_2
  let cmfb = cmfb + {$dev}.{$d}.{$nf}^2
  let cmfb_flicker = cmfb_flicker + {$dev}.{$d}.{$nf}.1overf^2
end
foreach d xmc3 xmc3c xmc4 xmc4c
  let cmfb = cmfb + {$dev}.{$d}.{$pf}^2
  let cmfb_flicker = cmfb_flicker + {$dev}.{$d}.{$pf}.1overf^2
end

* The body of res_xhigh_po is a behavioural resistor, which carries no noise in ngspice.
* Only the two head resistors of each segment appear here.
let resistor = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let resistor = resistor + onoise_total_r.xdut.xcore.xrsp{$k}.x0.rend1^2 + onoise_total_r.xdut.xcore.xrsp{$k}.x0.rend2^2
  let resistor = resistor + onoise_total_r.xdut.xcore.xrsn{$k}.x0.rend1^2 + onoise_total_r.xdut.xcore.xrsn{$k}.x0.rend2^2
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
foreach k 1 2 3 4 5 6 7 8
  let pair = pair + {$dev}.xm1_{$k}.{$nf}.1overf[60]^2 + {$dev}.xm2_{$k}.{$nf}.1overf[60]^2
end
foreach k 1 2 3 4 5 6 7 8 9 10
  let fixed = fixed + {$dev}.xm3f_{$k}.{$pf}.1overf[60]^2 + {$dev}.xm4f_{$k}.{$pf}.1overf[60]^2
end
foreach k 1 2 3
  let sink = sink + {$dev}.xm9_{$k}.{$nf}.1overf[60]^2 + {$dev}.xm10_{$k}.{$nf}.1overf[60]^2
end
let f = frequency[60]
echo "flicker_at_hz = $&f"
foreach g pair fixed sink
  let nv = sqrt({$g})*1e9
  echo "{$g}_flicker_1k_nv = $&nv"
end
.endc
.end
