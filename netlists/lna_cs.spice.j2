* lna_cs: complementary common source behind a shunt input termination (rival; notes figure 1.1)
* (rendered from netlists/lna_cs.spice.j2 with params/lna_cs.yaml, which zaslimlna/sizing/lna_cs.py writes)
* IN: RF input, at 0 V DC like the port; R1 (equal fingers in parallel) terminates it to VSS.
* OUT: output, at Vgs(MN) (MN is diode-connected at DC through RB).
* GN: NMOS gate, input through CIN, DC from OUT through RB (bias: RB/(1 + A) >> R1).
* GP: PMOS gate, input through CP, DC from the PMOS diode MPR through RBP (MP copies MPR).
* LD: RL's far end, held at AC ground by CRL (no DC current: the supply current is the pair's).
* Bias: Iref = (VDD - Vgs(MNR)) / RREF; MN2 copies it into MPR, MP copies MPR (nf ratio).
* Diffusion areas and perimeters (ad/as/pd/ps, um^2/um) as the MOS generator draws them: every
* finger owns half of a shared source/drain strip, sd_half um long, on both sides.
{%- set d = devices %}
{%- macro sd(dev) -%}
{%- set wf = dev.w / dev.nf -%}
ad={{ '%.4g' % (dev.nf * wf * sd_half) }} as={{ '%.4g' % (dev.nf * wf * sd_half) }} pd={{ '%.4g' % (dev.nf * (wf + 2 * sd_half)) }} ps={{ '%.4g' % (dev.nf * (wf + 2 * sd_half)) }}
{%- endmacro %}
.subckt {{ cell }} IN OUT VDD VSS
{%- for i in range(d.r1.parallel) %}
XR1_{{ i }} IN VSS VSS {{ d.r1.model }} l={{ d.r1.l }}
{%- endfor %}
* MiM pins: c0 = capm top plate, c1 = met3 bottom plate (bottom on the low-impedance side)
XCIN GN IN {{ d.cin.model }} w={{ d.cin.w }} l={{ d.cin.l }}
XCP GP IN {{ d.cp.model }} w={{ d.cp.w }} l={{ d.cp.l }}
XMN OUT GN VSS VSS {{ d.mn.model }} w={{ d.mn.w }} l={{ d.mn.l }} nf={{ d.mn.nf }} {{ sd(d.mn) }}
XMP OUT GP VDD VDD {{ d.mp.model }} w={{ d.mp.w }} l={{ d.mp.l }} nf={{ d.mp.nf }} {{ sd(d.mp) }}
XRB OUT GN VSS {{ d.rb.model }} l={{ d.rb.l }}
XRBP BP GP VSS {{ d.rbp.model }} l={{ d.rbp.l }}
XMPR BP BP VDD VDD {{ d.mpr.model }} w={{ d.mpr.w }} l={{ d.mpr.l }} nf={{ d.mpr.nf }} {{ sd(d.mpr) }}
XMN2 BP BN VSS VSS {{ d.mn2.model }} w={{ d.mn2.w }} l={{ d.mn2.l }} nf={{ d.mn2.nf }} {{ sd(d.mn2) }}
XMNR BN BN VSS VSS {{ d.mnr.model }} w={{ d.mnr.w }} l={{ d.mnr.l }} nf={{ d.mnr.nf }} {{ sd(d.mnr) }}
XRREF VDD BN VSS {{ d.rref.model }} l={{ d.rref.l }}
{%- for i in range(d.rl.parallel) %}
XRL_{{ i }} OUT LD VSS {{ d.rl.model }} l={{ d.rl.l }}
{%- endfor %}
XCRL LD VSS {{ d.crl.model }} w={{ d.crl.w }} l={{ d.crl.l }}
XCBYP VDD VSS {{ d.cbyp.model }} w={{ d.cbyp.w }} l={{ d.cbyp.l }}
.ends {{ cell }}
