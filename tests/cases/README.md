# Test cases written by the tests

tests/test_measure.py writes its synthetic waveforms here on every run (ngspice's wrdata
form: one time column, vector names on the first line) and reads them back through the
benches' own reader. They are made anew each run from the construction in that file, so
they are not committed.
