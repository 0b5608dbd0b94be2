* lna_cg: common-gate LNA, input match 1/(gm + gmb) of MN, resistor load, degenerated-sink bias
* (rendered from netlists/lna_cg.spice.j2 with params/lna_cg.yaml, which zaslimlna/sizing/lna_cg.py writes)
* IN: RF input (DC-blocked by CIN), OUT: output (MN's drain, RL to VDD), VDD, VSS.
* S: MN's source, the input after CIN; its DC path to VSS is the sink MNS with RDS.
* MN's gate at VDD: the highest bias 1.2 V gives (VDD - Vgs(MN) is the sink's headroom, Vgs(MN)
* - Vdsat the load's); CBYP holds VDD to VSS on the cell.
* Bias: Iref = (VDD - V(GR)) / RREF into the diode MNR with RDR; MNS copies it k = nf(MNS)/nf(MNR)
* times with RDS = RDR / k; its gate through the filter RF, CF (the reference's noise stays out).
* A resistor with parallel > 1 is that many copies in parallel, one instance line each.
* Diffusion areas and perimeters (ad/as/pd/ps, um^2/um) as the MOS generator draws them: every
* finger owns half of a shared source/drain strip, sd_half um long, on both sides.
{%- set d = devices %}
{%- macro sd(dev) -%}
{%- set wf = dev.w / dev.nf -%}
ad={{ '%.4g' % (dev.nf * wf * sd_half) }} as={{ '%.4g' % (dev.nf * wf * sd_half) }} pd={{ '%.4g' % (dev.nf * (wf + 2 * sd_half)) }} ps={{ '%.4g' % (dev.nf * (wf + 2 * sd_half)) }}
{%- endmacro %}
{%- macro res(name, a, b, dev) -%}
{%- for i in range(dev.parallel) %}
X{{ name }}{{ '' if dev.parallel == 1 else '_%d' % i }} {{ a }} {{ b }} VSS {{ dev.model }} l={{ dev.l }}
{%- endfor %}
{%- endmacro %}
.subckt {{ cell }} IN OUT VDD VSS
* MiM pins: c0 = capm top plate, c1 = met3 bottom plate (bottom's substrate parasitic on the low-impedance side)
XCIN S IN {{ d.cin.model }} w={{ d.cin.w }} l={{ d.cin.l }}
XMN OUT VDD S VSS {{ d.mn.model }} w={{ d.mn.w }} l={{ d.mn.l }} nf={{ d.mn.nf }} {{ sd(d.mn) }}
{{- res("RL", "VDD", "OUT", d.rl) }}
XMNS S GS DS VSS {{ d.mns.model }} w={{ d.mns.w }} l={{ d.mns.l }} nf={{ d.mns.nf }} {{ sd(d.mns) }}
{{- res("RDS", "DS", "VSS", d.rds) }}
{{- res("RF", "GR", "GS", d.rf) }}
XCF GS VSS {{ d.cf.model }} w={{ d.cf.w }} l={{ d.cf.l }}
XMNR GR GR DR VSS {{ d.mnr.model }} w={{ d.mnr.w }} l={{ d.mnr.l }} nf={{ d.mnr.nf }} {{ sd(d.mnr) }}
{{- res("RDR", "DR", "VSS", d.rdr) }}
{{- res("RREF", "VDD", "GR", d.rref) }}
XCBYP VDD VSS {{ d.cbyp.model }} w={{ d.cbyp.w }} l={{ d.cbyp.l }}
.ends {{ cell }}
