* op_fallback: an operating point that ngspice solves only through its transient fallback
* Three stiff diodes from 20 V through 1 Ohm. The options starve the homotopies: no plain
* Newton start, no gmin stepping, source stepping with two iterations a step, so ngspice
* falls back to its transient operating point. Without the option line it solves directly.
.option noopiter gminsteps=0 srcsteps=1 itl1=2 itl2=2 itl4=2
V1 a 0 20
R1 a b 1
D1 b c dstiff
D2 c d dstiff
D3 d 0 dstiff
.model dstiff d is=1e-30 n=0.5
.control
set num_threads=1
op
let vb = v(b)
echo vb = $&vb
.endc
.end
