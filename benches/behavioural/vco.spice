* Behavioural stand-in for vco (development only): a quadrature oscillator whose
* frequency is f0 * step^BAND + kv * (VCTRL - 0.7). Ports as ip/vco.spice.
.subckt vco VDD VSS VCTRL VMID IB B0 B1 B2 B3 OUTP OUTN

rib IB VSS 10k
bf f VSS V = 600e6*pow(1.065, (v(B0)>0.9)+2*(v(B1)>0.9)+4*(v(B2)>0.9)+8*(v(B3)>0.9)) + 250e6*(v(VCTRL)-0.7)
cx x VSS 1n
cy y VSS 1n
bx VSS x I = 1n*(-6.2832*v(f)*v(y) + 1e8*(1-v(x)*v(x)-v(y)*v(y))*v(x))
by VSS y I = 1n*( 6.2832*v(f)*v(x) + 1e8*(1-v(x)*v(x)-v(y)*v(y))*v(y))
bp OUTP VSS V = v(VDD) - 0.25 + 0.25*tanh(4*v(x))
bn OUTN VSS V = v(VDD) - 0.25 - 0.25*tanh(4*v(x))
.ic v(x)=1 v(y)=0
.ends
