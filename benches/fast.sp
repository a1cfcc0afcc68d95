Hilt-Ramp at 2 MS/s: linearity over eleven levels in a jumping order, phases halved and bias doubled
.param period=0.5u ibias=500n vrst=0.65 tmax=0.25n
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/powerup.inc
.include $ROOT/benches/harness/tied.inc
.csparam period={period}
.include $ROOT/benches/harness/levels.inc
.end
