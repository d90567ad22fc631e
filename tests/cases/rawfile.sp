raw file reader cases
va a 0 pwl(0 0 1n 0 2n 1 5n 1 6n -0.5 10n -0.5)
ra a b 1k
cb b 0 1p
bc c 0 v=2*v(a)
.control
set num_threads=1
tran 0.2n 10n
write rawfile_binary.raw v(a) v(b) v(c) i(va)
set filetype=ascii
write rawfile_ascii.raw v(a) v(b) v(c) i(va)
set filetype=binary
set appendwrite
tran 0.5n 4n
write rawfile_multi.raw v(a)
tran 0.5n 8n
write rawfile_multi.raw v(b) v(c)
unset appendwrite
ac dec 3 1meg 1g
write rawfile_ac.raw v(b)
.endc
.end
