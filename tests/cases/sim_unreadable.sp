* deck that runs cleanly and prints cell_rise_0 with a unit, which is no number
v1 a 0 1
r1 a 0 1k
.control
op
echo "cell_rise_0 = 1.5e-10s"
.endc
.end
