cd /work/main/build/signoff/ennfrac.sim.blk_mixer/spec/blk_mixer/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/ennfrac.sim.blk_mixer/spec/blk_mixer/ff_hot/run.sp
