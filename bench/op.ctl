* op.ctl -- operating points: EN high at VCTRL min and max, EN low. Prints the supply current and every node
* (the runner computes each npn13G2's VCE and VBC from the nodes of the netlist).
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
op
let idd = -i(vdd)
echo "RES idd_on_max $&idd"
echo "BEGIN_NODES on_max"
print all
echo "END_NODES"
let vmid = (vctrl_min + vctrl_max) / 2
alter vctrl dc = $&vmid
op
echo "BEGIN_NODES on_mid"
print all
echo "END_NODES"
alter vctrl dc = $&vctrl_min
op
let idd = -i(vdd)
echo "RES idd_on_min $&idd"
echo "BEGIN_NODES on_min"
print all
echo "END_NODES"
alter ven dc = 0
* Disabled, every bias node is held only by leakage; ngspice's gmin of 1e-10 S across every junction (bench.inc,
* for the fast-cold enabled points) is then comparable to the currents that set the nodes, and the operating
* point fails or lands on a non-physical point (nodes above VDD). The disabled point runs with ngspice's default.
option gmin=1e-12
op
let idd = -i(vdd)
echo "RES idd_off $&idd"
echo "BEGIN_NODES off"
print all
echo "END_NODES"
.endc
