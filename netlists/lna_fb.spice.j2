* lna_fb: inverter-based resistive shunt-feedback LNA (rendered from netlists/lna_fb.spice.j2)
* IN: RF input (DC-blocked on chip), OUT: output (self-biased at ~VDD/2), VDD, VSS.
* G is the inverter gate node, biased through the feedback resistor from OUT.
{%- set d = devices %}
.subckt {{ cell }} IN OUT VDD VSS
* MiM pins: c0 = capm top plate, c1 = met3 bottom plate (bottom's substrate parasitic on the low-impedance side)
XCIN G IN {{ d.cin.model }} w={{ d.cin.w }} l={{ d.cin.l }}
XMN OUT G VSS VSS {{ d.mn.model }} w={{ d.mn.w }} l={{ d.mn.l }} nf={{ d.mn.nf }}
XMP OUT G VDD VDD {{ d.mp.model }} w={{ d.mp.w }} l={{ d.mp.l }} nf={{ d.mp.nf }}
XRF OUT G VSS {{ d.rf.model }} l={{ d.rf.l }}
XCBYP VDD VSS {{ d.cbyp.model }} w={{ d.cbyp.w }} l={{ d.cbyp.l }}
.ends {{ cell }}
