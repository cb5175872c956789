* fdota CMRR and PSRR at 10 kHz, open loop, one mismatch sample per run

VDD vdd 0 dc {vdd} ac 0
VCM vcm 0 0.9
IBIAS vdd ibias 5u
XDUT vdd 0 inp inn outp outn vcm ibias fdota
CLOAD outp outn {cload}
LFBP outp inn 1G
LFBN outn inp 1G
CINP inp acp 1
CINN inn acn 1
VACP acp 0 dc 0 ac 0.5
VACN acn 0 dc 0 ac 0.5 180

* signoff runs this deck through benches/dcop.tcl, which tries Newton from these nodesets
* (the schematic's operating point at tt) first, then gmin stepping, then source stepping,
* and holds each ac run to the operating point that it has judged.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9
.nodeset v(xdut.xcore.cms)=0.901 v(xdut.xcore.tail)=0.228 v(xdut.xcore.fp)=1.558 v(xdut.xcore.fn)=1.558
.nodeset v(xdut.xcore.xp)=0.210 v(xdut.xcore.xn)=0.210 v(xdut.xcore.vbp)=0.687 v(xdut.xcore.vbpc)=0.474
.nodeset v(xdut.xcore.vbnc)=0.933 v(ibias)=0.631 v(xdut.cmc)=0.688 v(xdut.xcore.cmd)=0.687 v(xdut.xcore.cmt)=0.232

* 1 pA/V from every node to ground. Without it, each of the three ways ended with an xhigh_po
* error at ff in sample 70037 of seed 7, and with it Newton reaches the real solution there.
.option rshunt=1e12

* dcop.tcl keeps the operating point of each ac run as a plot of its own, which shifts the
* plot numbers, so each ac plot is named from $curplot.

* KLU solves the extracted cell three to four times faster than the default solver, with
* the same figures (loop bench at tt: every figure to the last printed digit).
.option klu
.control
set num_threads=1
op
ac lin 1 10k 10k
set dm = $curplot
let adm = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
alter VACN acphase=0
ac lin 1 10k 10k
set cm = $curplot
let acm = mag((v(outp) - v(outn))/((v(inp) + v(inn))/2))
alter VACP acmag=0
alter VACN acmag=0
alter VDD acmag=1
ac lin 1 10k 10k
set supply = $curplot
let avdd = mag(v(outp) - v(outn))
let cmrr = db({$dm}.adm/{$cm}.acm)
let psrr = db({$dm}.adm/{$supply}.avdd)
echo "cmrr_db = $&cmrr"
echo "psrr_db = $&psrr"
.endc
.end
