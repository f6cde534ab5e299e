* sense_tails: drain headroom of the CMFB sense tails (fast pairs and servo pairs) of pfb_ota with the outputs forced apart

.param vcm=0.965 ibias=10u

xdut vdd 0 vcm vcm outp outn outp outn vcm ibias 0 0 0 0 0 0 0 pfb_ota
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iref vdd ibias {ibias}
cla outp 0 {cload}
clb outn 0 {cload}

* ideal sources hold the outputs, and the sense pins with them
vop outp 0 dc 1.25
von outn 0 dc 0.75

.control
set noaskquit
let side = 0
while side lt 2
  if side eq 1
    * the reverse
    alter vop dc = 0.75
    alter von dc = 1.25
  end
  op
  let mta1_vds = @m.xdut.xcmfb.xmta1.msky130_fd_pr__nfet_01v8[vds]
  let mta1_vdsat = @m.xdut.xcmfb.xmta1.msky130_fd_pr__nfet_01v8[vdsat]
  let mta2_vds = @m.xdut.xcmfb.xmta2.msky130_fd_pr__nfet_01v8[vds]
  let mta2_vdsat = @m.xdut.xcmfb.xmta2.msky130_fd_pr__nfet_01v8[vdsat]
  let mtb1_vds = @m.xdut.xcmfb.xmtb1.msky130_fd_pr__nfet_01v8[vds]
  let mtb1_vdsat = @m.xdut.xcmfb.xmtb1.msky130_fd_pr__nfet_01v8[vdsat]
  let mtb2_vds = @m.xdut.xcmfb.xmtb2.msky130_fd_pr__nfet_01v8[vds]
  let mtb2_vdsat = @m.xdut.xcmfb.xmtb2.msky130_fd_pr__nfet_01v8[vdsat]
  let mua1_vds = @m.xdut.xcmfb.xmua1.msky130_fd_pr__nfet_01v8[vds]
  let mua1_vdsat = @m.xdut.xcmfb.xmua1.msky130_fd_pr__nfet_01v8[vdsat]
  let mua2_vds = @m.xdut.xcmfb.xmua2.msky130_fd_pr__nfet_01v8[vds]
  let mua2_vdsat = @m.xdut.xcmfb.xmua2.msky130_fd_pr__nfet_01v8[vdsat]
  let mub1_vds = @m.xdut.xcmfb.xmub1.msky130_fd_pr__nfet_01v8[vds]
  let mub1_vdsat = @m.xdut.xcmfb.xmub1.msky130_fd_pr__nfet_01v8[vdsat]
  let mub2_vds = @m.xdut.xcmfb.xmub2.msky130_fd_pr__nfet_01v8[vds]
  let mub2_vdsat = @m.xdut.xcmfb.xmub2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "mta1_vds_$&side = $&mta1_vds"
  echo "mta1_vdsat_$&side = $&mta1_vdsat"
  echo "mta2_vds_$&side = $&mta2_vds"
  echo "mta2_vdsat_$&side = $&mta2_vdsat"
  echo "mtb1_vds_$&side = $&mtb1_vds"
  echo "mtb1_vdsat_$&side = $&mtb1_vdsat"
  echo "mtb2_vds_$&side = $&mtb2_vds"
  echo "mtb2_vdsat_$&side = $&mtb2_vdsat"
  echo "mua1_vds_$&side = $&mua1_vds"
  echo "mua1_vdsat_$&side = $&mua1_vdsat"
  echo "mua2_vds_$&side = $&mua2_vds"
  echo "mua2_vdsat_$&side = $&mua2_vdsat"
  echo "mub1_vds_$&side = $&mub1_vds"
  echo "mub1_vdsat_$&side = $&mub1_vdsat"
  echo "mub2_vds_$&side = $&mub2_vds"
  echo "mub2_vdsat_$&side = $&mub2_vdsat"
  let side = side + 1
end
.endc
.end
