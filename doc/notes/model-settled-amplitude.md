# Model settled amplitude

The amplitude that the expander holds rises steeply over the first codes above threshold and then by the expander's slope, about 10 mV a code at tt (doc/amplitude_table_tt.csv reads 42.0, 52.9, 63.8 and 71.3 mV at codes 17 to 20). The model draws it as two straight lines, one from zero at threshold to the amplitude of the first held code, and one through both held codes.

The law was first written as the higher of the two lines. That gives 32 mV a code above the first held code, so the calibrated amplitude and the band ends came out far too high. The unit test of the model, with its figures worked by hand, showed it before any corner was run.

Fix: the settled amplitude is the lower of the two lines (model/cintone_model.sv, `settled_amplitude`), and the characterisation's own copy of the law (benches/characterise.py, `settled`) takes the same branch. tests/test_model.py holds it.
