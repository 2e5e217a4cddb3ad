* tt models for the noise tests, as signoff's header gives them; the kit's .spiceinit finds the files
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
