vm node capacitance at 28 GHz
* Each side's capacitance in differential drive, with the far port shorted, so that no load
* seen through an on switch counts. It is the end capacitance that the hybrid (in) and the
* combiner (out) absorb.

vsup vdd 0 {vdd}
vin_p in_p 0 dc 0 ac 0.5
vin_n in_n 0 dc 0 ac 0.5 180
vout_p out_p 0 dc 0 ac 0
vout_n out_n 0 dc 0 ac 0 180

* code 0 (printed as code0), then straight pairs all on, code +63 (code1); crossed pairs off
vs son 0 {vdd}
vc coff 0 {vdd}
rs5 son s5 1k
rs4 son s4 1k
rs3 son s3 1k
rs2 son s2 1k
rs1 son s1 1k
rs0 son s0 1k
rc5 coff c5 1k
rc4 coff c4 1k
rc3 coff c3 1k
rc2 coff c2 1k
rc1 coff c1 1k
rc0 coff c0 1k
xdut in_p in_n out_p out_n s5 s4 s3 s2 s1 s0 c5 c4 c3 c2 c1 c0 vdd 0 vm

.control
foreach on 0 1
  if $on > 0
    alter vs dc = 0
  end

  * drive the inputs
  alter vin_p acmag = 0.5
  alter vin_n acmag = 0.5
  alter vout_p acmag = 0
  alter vout_n acmag = 0
  ac lin 1 28e9 28e9
  let in_ff = 1e15 * imag(-i(vin_p) / 0.5) / (2 * pi * 28e9)
  echo "in_ff_code$on = $&in_ff"

  * drive the outputs
  alter vin_p acmag = 0
  alter vin_n acmag = 0
  alter vout_p acmag = 0.5
  alter vout_n acmag = 0.5
  ac lin 1 28e9 28e9
  let out_ff = 1e15 * imag(-i(vout_p) / 0.5) / (2 * pi * 28e9)
  echo "out_ff_code$on = $&out_ff"
end
.endc
.end
