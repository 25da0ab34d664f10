* rppd of the sizes that the networks use, 1 uA through each, so a node's voltage in uV is its ohms
x1 a 0 0 rppd w=1u l=0.77u
x2 b 0 0 rppd w=7.03u l=0.5u
x3 c 0 0 rppd w=0.5u l=54u
x4 d 0 0 rppd w=4u l=0.5u
x5 e 0 0 rppd w=10u l=20u
i1 0 a 1u
i2 0 b 1u
i3 0 c 1u
i4 0 d 1u
i5 0 e 1u
.control
set num_threads=1
op
echo "ohm_a = $&v(a)"
echo "ohm_b = $&v(b)"
echo "ohm_c = $&v(c)"
echo "ohm_d = $&v(d)"
echo "ohm_e = $&v(e)"
.endc
