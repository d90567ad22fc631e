# Test cases

`rawfile.sp` is run by ngspice-45 at the start of each test session, in a temporary folder, and writes `rawfile_binary.raw`, `rawfile_ascii.raw`, `rawfile_multi.raw` and `rawfile_ac.raw` there (waveforms are not kept in the repository). The multi-plot file holds two transient plots, and the reader must return the second. The ac file holds complex data, which the reader rejects.

Every other record used by the tests is built in the test code.
