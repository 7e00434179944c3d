* Test case: an instance of our own subcircuit that carries m=; the check must fail it.
.subckt pair a b vdd
xp a b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends pair
x1 n1 n2 vdd pair m=2
.end
