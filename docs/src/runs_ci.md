## The latest CI: {run:name}

`d=$(mktemp -d) && git clone -q . $d/p && cd $d/p && HOME=$(mktemp -d) bash .ci/run` on {run:commit}, recorded in
docs/run/ by `python3 tools/docs.py record`. `.ci/run`'s own line: wall {run:wall}, CPU (user + system)
{run:cpu_min:.1f} core-minutes.

{{verdicts}}

CPU minutes of the ngspice runs by bench (tools/ci_cpu.py's sums on build/signoff/pll: user + system of each
ngspice process), at each corner, at the combinations of temperature and supply and the mismatch samples
together, and in all; and the wall minutes of those runs summed (runs side by side overlap, so the bench's own
wall is less). A fault's copy is its own row. Not in the table: the benches' Python, Icarus and OpenROAD (the
flow bench), and signoff/drawn.toml's decks; `.ci/run`'s line above counts them.

{{cpu}}
