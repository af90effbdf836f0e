* Stand-ins of the spur bench, port for port with the leaf cells they replace

* PFD: its two kit flip-flops are the stiffest nodes of the closed deck and touch no ring node.
* Its clock pins stay as their Liberty capacitance (CLK of DFFASRHQNx1, 0.45 fF at ss), and
* up and dn sit low, as the charge pump with cp_en low ignores them.
.subckt pfd_b vdd vss ref div rstb up dn
cref ref vss 0.45f
cdiv div vss 0.45f
rup up vss 10k
rdn dn vss 10k
.ends pfd_b
