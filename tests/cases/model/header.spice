* lane test header
.param vdd=1.2
.param vddh=2.5
