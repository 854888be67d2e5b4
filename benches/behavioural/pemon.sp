* pemon stand-in (behavioural, development aid only): never flags; up and dn see a gate's load.
.subckt pemon up dn flag vdd vss
cu up vss 2f
cd dn vss 2f
rfl flag vss 10k
.ends pemon
