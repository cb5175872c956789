* fdota_core common-mode load per output, with unity-gain feedback and with the inputs held

VDD vdd 0 {vdd}
VCM vcm 0 0.9
IBIAS1 vdd ibias1 5u
IBIAS2 vdd ibias2 5u

* Both copies have CMG held at its operating point by 1 GH and 1 F, so only the
* injected common-mode current moves the outputs.
XFB vdd 0 inp1 inn1 outp1 outn1 vcm ibias1 cmc1 cmg1 fdota_core
VFBP inn1 outp1 0
VFBN inp1 outn1 0
CL1 outp1 outn1 {cload}
LH1 cmc1 cmg1 1G
CH1 cmg1 0 1
IP1 0 outp1 dc 0 ac 1
IN1 0 outn1 dc 0 ac 1

XHELD vdd 0 inp2 inn2 outp2 outn2 vcm ibias2 cmc2 cmg2 fdota_core
VINP inp2 0 0.9
VINN inn2 0 0.9
CL2 outp2 outn2 {cload}
LH2 cmc2 cmg2 1G
CH2 cmg2 0 1
IP2 0 outp2 dc 0 ac 1
IN2 0 outn2 dc 0 ac 1

.nodeset v(outp1)=0.9 v(outn1)=0.9 v(inp1)=0.9 v(inn1)=0.9 v(outp2)=0.9 v(outn2)=0.9


* KLU solves the extracted cell three to four times faster than the default solver, with
* the same figures (loop bench at tt: every figure to the last printed digit).
.option klu
.control
set num_threads=1
op
ac lin 1 15e6 15e6
let yfb = 2/(v(outp1) + v(outn1))
let yheld = 2/(v(outp2) + v(outn2))
let cfb = imag(yfb)/(2*pi*15e6)*1e12
let cheld = imag(yheld)/(2*pi*15e6)*1e12
echo "cout_fb_pf = $&cfb"
echo "cout_held_pf = $&cheld"
.endc
.end
