.control
op
alter @vbrkp[acmag] = 1
noise v(outp,outn) vbrkp dec 20 1k 10G
* The spectrum is the plot before the integrated one.
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
