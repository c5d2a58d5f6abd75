cd /work/main/build/signoff/ennfrac.sim.blk_mixer/spec/blk_mixer/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/ennfrac.sim.blk_mixer/spec/blk_mixer/ss_cold/run.sp
