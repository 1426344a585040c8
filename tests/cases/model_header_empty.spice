* No models: the stand-in cells need none
.param vdd=1.2
