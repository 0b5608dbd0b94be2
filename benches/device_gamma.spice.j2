* Channel-noise bench: {{ device }} ({{ model }}), model section {{ corner }}
* One device per length, each on its own nets. The drain is held at {{ vds }} V by a 0 V source
* whose current a noiseless CCVS turns into the output voltage (1 V per A): the output noise is
* the drain current noise Sid itself, with the gate held by an ideal source (no induced gate
* noise reaches the drain). For each gm/Id target: the gate voltage is found on a fine DC sweep
* (last falling crossing: above the subthreshold peak), then .op, .noise, and .op again with
* the drain at {{ vds0 }} V for gd0. Polarity {{ pol }}: the pfet runs with every voltage negated.
.lib {{ model_lib }} {{ corner }}
{% for l in lengths %}
VG{{ loop.index0 }} g{{ loop.index0 }} 0 dc 0 ac 1
VD{{ loop.index0 }} d{{ loop.index0 }} 0 dc {{ pol * vds }}
VS{{ loop.index0 }} d{{ loop.index0 }} dd{{ loop.index0 }} dc 0
XM{{ loop.index0 }} dd{{ loop.index0 }} g{{ loop.index0 }} 0 0 {{ model }} L={{ l }} W={{ w }} nf={{ nf }}
HS{{ loop.index0 }} out{{ loop.index0 }} 0 VS{{ loop.index0 }} 1
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* node voltages and noise vectors stay saved; the device values the gm/Id sweep needs are added
save all{% for l in lengths %} @m.xm{{ loop.index0 }}.m{{ model }}[gm] @m.xm{{ loop.index0 }}.m{{ model }}[id]{% endfor %}
foreach t {{ temps | join(' ') }}
  option temp=$t
{%- for l in lengths %}
{%- set i = loop.index0 %}
{%- set m = '@m.xm' ~ i ~ '.m' ~ model %}
* length {{ l }} um
  dc VG{{ i }} {{ pol * vgs_lo }} {{ pol * vgs_hi }} {{ pol * vgs_step }}
  let gmid = abs({{ m }}[gm] / {{ m }}[id])
  wrdata {{ rundir }}/sweep_{{ i }}_{$t}.txt gmid
  set dcplot = $curplot
  foreach q {{ targets | join(' ') }}
    setplot $dcplot
    let vq = 999
* meas only where the sweep crosses the target falling (a target above the peak, as the FF pfet
* hot has, would print an error line, which fails the run): vq stays 999 and the code says so
    let gpk = vecmax(gmid)
    let gend = gmid[length(gmid) - 1]
    if gpk > $q
      if gend < $q
        meas dc vq when gmid=$q fall=last
      end
    end
    if vq < 900
      alter VG{{ i }} dc = $&vq
      op
      let vg = v(g{{ i }})
      let gm = {{ m }}[gm]
      let id = {{ m }}[id]
      let gds = {{ m }}[gds]
      let cgg = {{ m }}[cgg]
      let vdsat = {{ m }}[vdsat]
      wrdata {{ rundir }}/op_{{ i }}_{$t}_{$q}.txt vg gm id gds cgg vdsat
      noise v(out{{ i }}) VG{{ i }} dec {{ noise_per_decade }} {{ noise_f_lo }} {{ noise_f_hi }} 1
      setplot previous
      let sid = onoise_spectrum
      let s1f = onoise.m.xm{{ i }}.m{{ model }}.1overf
      wrdata {{ rundir }}/noise_{{ i }}_{$t}_{$q}.txt sid s1f
      alter VD{{ i }} dc = {{ pol * vds0 }}
      op
      let gd0 = {{ m }}[gds]
      wrdata {{ rundir }}/gd0_{{ i }}_{$t}_{$q}.txt gd0
      alter VD{{ i }} dc = {{ pol * vds }}
    end
  end
  alter VG{{ i }} dc = 0
{%- endfor %}
end
quit
.endc
.end
