* one npn13G2 unit: fT and junction rise against collector current, VCE 0.9 V
.include header.spice

xq c b 0 0 npn13G2 Nx=1
vc c 0 0.9
vb bb 0 0.85
vac b bb dc 0 ac 1

.control
set num_threads=1
echo "vbe_v ic_ma tj_rise_k ft_ghz"
foreach vbe 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00 1.02
  alter vb dc = $vbe
  op
  let ic = -i(vc)*1000
  let tj = v(xq.t)
  ac lin 1 20G 20G
  let ft = 20*abs(i(vc)/i(vac))
  echo "$vbe $&op.ic $&op.tj $&ft"
  destroy all
end
.endc
.end
