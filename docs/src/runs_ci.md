## The latest CI: {run:name}

`d=$(mktemp -d) && git clone -q . $d/p && cd $d/p && HOME=$(mktemp -d) bash .ci/run` on {run:commit}, recorded in
docs/run/ by `python3 tools/docs.py record`. `.ci/run`'s own line: wall {run:wall}, CPU (user + system)
{run:cpu_min:.1f} core-minutes.

{{verdicts}}

CPU minutes of the ngspice runs by bench and corner (tools/ci_cpu.py on build/signoff/pll: user + system of each
ngspice process; the benches' Python, Icarus and OpenROAD, and signoff/drawn.toml's decks, are not in it; a
fault's runs under faults/NAME/run; in brackets a bench's own total where it prints one):

{{cpu}}
