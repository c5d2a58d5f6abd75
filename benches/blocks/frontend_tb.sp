frontend_tb probe
Vx a 0 1
R1 a b 1k
X1 b 0 0 rppd w=1u l=4u b=0
.control
op
print v(b)
echo "rx = $&v(b)"
.endc
.end
