* Test case: the same multiple drawn as repeated instances, and m= on a kit device; the check must pass it.
.subckt pair a b vdd
xp a b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2
.ends pair
x1a n1 n2 vdd pair
x1b n1 n2 vdd pair
.end
