* Behavioural stand-in for buf (development only): a limiting differential stage.
.subckt buf VDD VSS INP INN IB OUTP OUTN
rib IB VSS 10k
bp OUTP VSS V = v(VDD) - 0.25 + 0.25*tanh(8*(v(INP)-v(INN)))
bn OUTN VSS V = v(VDD) - 0.25 - 0.25*tanh(8*(v(INP)-v(INN)))
.ends
