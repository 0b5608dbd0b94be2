* lna_fb: inverter LNA with resistive shunt feedback and a current-mirror bias
* (rendered from netlists/lna_fb.spice.j2 with params/lna_fb.yaml, which zaslimlna/sizing/lna_fb.py writes)
* IN: RF input (DC-blocked on chip), OUT: output (at Vgs of MN, about VDD/2), VDD, VSS.
* GN: NMOS gate, input through CIN, DC from OUT through RF (MN is diode-connected at DC).
* GP: PMOS gate, input through CP (from GN), DC from the PMOS diode MPR through RBP.
* Bias: Iref = (VDD - Vgs(MNR)) / RREF; MN2 copies it into MPR, MP copies MPR (nf ratio).
* Diffusion areas and perimeters (ad/as/pd/ps, um^2/um) as the MOS generator draws them: every
* finger owns half of a shared source/drain strip, sd_half um long (licon + 2 x licon-to-gate,
* halved), on both sides; without them the pre-layout drains carry no junction capacitance.
{%- set d = devices %}
{%- macro sd(dev) -%}
{%- set wf = dev.w / dev.nf -%}
ad={{ '%.4g' % (dev.nf * wf * sd_half) }} as={{ '%.4g' % (dev.nf * wf * sd_half) }} pd={{ '%.4g' % (dev.nf * (wf + 2 * sd_half)) }} ps={{ '%.4g' % (dev.nf * (wf + 2 * sd_half)) }}
{%- endmacro %}
.subckt {{ cell }} IN OUT VDD VSS
* MiM pins: c0 = capm top plate, c1 = met3 bottom plate (bottom's substrate parasitic on the low-impedance side)
XCIN GN IN {{ d.cin.model }} w={{ d.cin.w }} l={{ d.cin.l }}
XCP GP GN {{ d.cp.model }} w={{ d.cp.w }} l={{ d.cp.l }}
XMN OUT GN VSS VSS {{ d.mn.model }} w={{ d.mn.w }} l={{ d.mn.l }} nf={{ d.mn.nf }} {{ sd(d.mn) }}
XMP OUT GP VDD VDD {{ d.mp.model }} w={{ d.mp.w }} l={{ d.mp.l }} nf={{ d.mp.nf }} {{ sd(d.mp) }}
XRF OUT GN VSS {{ d.rf.model }} l={{ d.rf.l }}
XRBP BP GP VSS {{ d.rbp.model }} l={{ d.rbp.l }}
XMPR BP BP VDD VDD {{ d.mpr.model }} w={{ d.mpr.w }} l={{ d.mpr.l }} nf={{ d.mpr.nf }} {{ sd(d.mpr) }}
XMN2 BP BN VSS VSS {{ d.mn2.model }} w={{ d.mn2.w }} l={{ d.mn2.l }} nf={{ d.mn2.nf }} {{ sd(d.mn2) }}
XMNR BN BN VSS VSS {{ d.mnr.model }} w={{ d.mnr.w }} l={{ d.mnr.l }} nf={{ d.mnr.nf }} {{ sd(d.mnr) }}
XRREF VDD BN VSS {{ d.rref.model }} l={{ d.rref.l }}
XCBYP VDD VSS {{ d.cbyp.model }} w={{ d.cbyp.w }} l={{ d.cbyp.l }}
.ends {{ cell }}
