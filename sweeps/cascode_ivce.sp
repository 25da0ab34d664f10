* one cascode slice (CE unit under CB unit): IC against collector voltage for four VCB values
.include header.spice

xce mid b 0 0 npn13G2 Nx=1
xcb c cbb mid 0 npn13G2 Nx=1
vc c 0 2.3
vcb cbb 0 1.75
ib 0 b 2.6u

.control
set num_threads=1
set appendwrite
foreach ibase 2.6u 5.2u
  alter ib dc = $ibase
  dc vc 0.6 2.3 0.05 vcb 1.55 1.85 0.1
  let ic = -i(vc)*1000
  wrdata ivce.txt ic v(mid)
  destroy all
end
.endc
.end
