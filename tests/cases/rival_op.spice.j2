* Operating point of a rival's devices at every temperature of one model section, in the bench's
* surroundings (tests/test_nf_bound.py): the vectors the cell's sizing module names (op_deck),
* with any probe elements it adds (e.g. a copy of a resistor with 1 mV across).
.lib {{ model_lib }} {{ corner }}
.include {{ dut }}
VDD vdd 0 dc {{ vdd }}
VSRC src 0 dc 0 ac 1
RS src in {{ rs }}
XDUT in out vdd 0 {{ cell }}
CL out 0 {{ cload }}
{% for line in lines %}{{ line }}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach t {{ temps | join(' ') }}
  option temp=$t
  op
{%- for name, expr in vectors.items() %}
  let {{ name }} = {{ expr }}
{%- endfor %}
  wrdata op_{$t}.txt {{ vectors | join(' ') }}
end
quit
.endc
.end
