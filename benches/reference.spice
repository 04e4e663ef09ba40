* Amplifier output reference by gain code
* High at codes 0 to 3 (gains 64 to 16), whose dark pedestal needs the room below the reset level,
* low at codes 4 to 63, whose signal needs the room above it (design note on the output reference).
.func vref_for(code) {code < 4 ? 1.4 : 0.85}
