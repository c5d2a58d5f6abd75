cd /work/main/build/signoff/ennfrac.sim.blk_divider/spec/blk_divider/tt && stdbuf -oL ngspice -b /work/main/build/signoff/ennfrac.sim.blk_divider/spec/blk_divider/tt/run.sp
