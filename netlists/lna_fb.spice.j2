* lna_fb: inverter LNA with resistive shunt feedback, each device biased on its own
* (rendered from netlists/lna_fb.spice.j2 with params/lna_fb.yaml)
* IN: RF input (DC-blocked on chip), OUT: output, VDD, VSS.
* Feedback: RF in series with the MiM CF from OUT to IN; CF blocks DC, so RF sets the match
* and the gain and no bias. CF's bottom plate on IN: OUT's capacitance costs S11 at 0.9 GHz.
* GN: NMOS gate, input through CIN; DC from the reference diode MNR through RBN. MN copies
* Iref = (VDD - Vgs(MNR)) / RREF by the finger ratio; RREF is `units` equal res_high_po units in
* parallel (matched, and narrow, so it tracks the poly width of the corner).
* GP: PMOS gate, input through CP; DC from the divider RPU (VDD-GP) / RPD (GP-OUT): MP takes
* whatever Vsg carries MN's current, Vsd = Vsg (RPU + RPD) / RPU, which sets OUT. RPU is `series`
* equal units in series (RPU1.. between them): one straight resistor would be taller than the cell.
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
XCP GP IN {{ d.cp.model }} w={{ d.cp.w }} l={{ d.cp.l }}
XMN OUT GN VSS VSS {{ d.mn.model }} w={{ d.mn.w }} l={{ d.mn.l }} nf={{ d.mn.nf }} {{ sd(d.mn) }}
XMP OUT GP VDD VDD {{ d.mp.model }} w={{ d.mp.w }} l={{ d.mp.l }} nf={{ d.mp.nf }} {{ sd(d.mp) }}
XRF OUT FB VSS {{ d.rf.model }} l={{ d.rf.l }}
XCF FB IN {{ d.cf.model }} w={{ d.cf.w }} l={{ d.cf.l }}
XMNR BN BN VSS VSS {{ d.mnr.model }} w={{ d.mnr.w }} l={{ d.mnr.l }} nf={{ d.mnr.nf }} {{ sd(d.mnr) }}
{%- for k in range(d.rref.units) %}
XRREF{{ k }} VDD BN VSS {{ d.rref.model }} l={{ d.rref.l }}
{%- endfor %}
XRBN BN GN VSS {{ d.rbn.model }} l={{ d.rbn.l }}
{%- set n = d.rpu.series | default(1) %}
{%- for k in range(n) %}
XRPU{{ k }} {{ 'VDD' if k == 0 else 'RPU%d' % k }} {{ 'GP' if k == n - 1 else 'RPU%d' % (k + 1) }} VSS {{ d.rpu.model }} l={{ d.rpu.l }}
{%- endfor %}
XRPD GP OUT VSS {{ d.rpd.model }} l={{ d.rpd.l }}
XCBYP VDD VSS {{ d.cbyp.model }} w={{ d.cbyp.w }} l={{ d.cbyp.l }}
.ends {{ cell }}
