# Gate window cases

write_cases.py writes the waveform files known, overlap, late_first, late_second, mild and stuck from lists of edge times, and the tests check that the files here are current. garbled.dat and missing_column.dat are the first lines of known.dat, with one level written as 0.9V in garbled.dat and the PH2B column left out of missing_column.dat.
