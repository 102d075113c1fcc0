probe test: xqa's collector rises to 1.8 V while its base falls, so its current is lowest at its highest VCE
.lib cornerHBT.lib hbt_typ
Vc1 c1 0 pwl(0 1.0 10p 1.8)
Vb1 b1 0 pwl(0 0.86 10p 0.80)
XQa c1 b1 0 0 npn13G2 Nx=1
.save v(c1) v(b1) @q.xqa.qnpn13g2[ic]
.control
tran 0.5p 10p
let current = @q.xqa.qnpn13g2[ic]
let high_ic = current[0]
let low_ic = current[length(time) - 1]
echo first $&high_ic last $&low_ic
CONTROL
.endc
.end
