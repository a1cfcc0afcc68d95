Hilt-Ramp linearity: eleven levels over -0.5 to +0.5 V output in a jumping order, end-point fit
.param period=1u ibias=250n vrst=0.65 tmax=0.5n
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/powerup.inc
.include $ROOT/benches/harness/tied.inc
.csparam period={period}
.include $ROOT/benches/harness/levels.inc
.end
