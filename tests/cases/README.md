# Test cases

`rawfile.sp` is run by ngspice-45 once a test session, in a temporary folder that is removed at the end, when the first test that needs its files asks for the `cases` fixture. It writes `rawfile_binary.raw`, `rawfile_ascii.raw`, `rawfile_multi.raw` and `rawfile_ac.raw` there, since waveforms are not kept in the repository. The multi-plot file holds two transient plots, and the reader must return the second. The ac file holds complex data, which the reader rejects.

The self-test sequencer's files are short texts in the formats that its benches read. `selftest_bench_*.log` and `reset_test_*.log` follow the output of the self-checking testbench and the reset test, the failing ones as a faulty sequencer would print them, and `flow_*` follow the flow's per-corner slack report, the detailed router's DRC report and its log, and the flow's final metrics. The tests garble them in the test code.

Every other record used by the tests is built in the test code, including the records on which `tests/test_benches.py` runs the post scripts of the benches.
