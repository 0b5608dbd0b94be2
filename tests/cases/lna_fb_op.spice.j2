* Operating point of the lna_fb input devices at every temperature of one model section, in the
* bench's surroundings (tests/test_nf_bound.py): gm, gds and Id of MN and MP, and RF's value
* from a copy of it with 1 mV across (it carries no DC current in the cell).
.lib {{ model_lib }} {{ corner }}
.include {{ dut }}
VDD vdd 0 dc {{ vdd }}
VSRC src 0 dc 0 ac 1
RS src in {{ rs }}
XDUT in out vdd 0 {{ cell }}
CL out 0 {{ cload }}
VRF rfa 0 dc 1m
XRFCOPY rfa 0 0 {{ rf_model }} l={{ rf_l }}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach t {{ temps | join(' ') }}
  option temp=$t
  op
  let gmn = @m.xdut.xmn.m{{ nmodel }}[gm]
  let gdsn = @m.xdut.xmn.m{{ nmodel }}[gds]
  let idn = @m.xdut.xmn.m{{ nmodel }}[id]
  let gmp = @m.xdut.xmp.m{{ pmodel }}[gm]
  let gdsp = @m.xdut.xmp.m{{ pmodel }}[gds]
  let idp = @m.xdut.xmp.m{{ pmodel }}[id]
  let rf = -1m / i(VRF)
  wrdata op_{$t}.txt gmn gdsn idn gmp gdsp idp rf
end
quit
.endc
.end
