probe test: one conducting npn13G2 at VCE 1.2 V, one off at 2.0 V, one conducting at 0.3 V, one at 2.2 V with 1 uA
.lib cornerHBT.lib hbt_typ
Vc1 c1 0 1.2
Vb1 b1 0 0.85
XQa c1 b1 0 0 npn13G2 Nx=1
Vc2 c2 0 2.0
Vb2 b2 0 0.3
XQb c2 b2 0 0 npn13G2 Nx=1
Vc3 c3 0 0.3
Vb3 b3 0 0.8
XQc c3 b3 0 0 npn13G2 Nx=1
Vc4 c4 0 2.2
Vb4 b4 0 0.66
XQd c4 b4 0 0 npn13G2 Nx=1
.control
tran 1p 20p
CONTROL
.endc
.end
