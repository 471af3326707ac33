# Model frequency against amplitude

The real-number model takes its small-signal frequency law from the VCR conductances, C1 and C2 and a loop lag fitted to the kicked runs below threshold. Above threshold the transistors run faster than that law: at tt and VC = 1.4477 V, code 19 oscillates at 1.594 MHz with 63.8 mV, where the law gives about 1.45 MHz.

The first model pulled the frequency in proportion to the amplitude, f = f_lin (1 + pull A), with pull fitted at the two held codes at 1.5 MHz. At ss_cold the model bench (`signoff sim signoff/cintone.toml model --corner ss_cold,ff_hot -j 2 --samples 0`) missed model_agreement with 6.44 %: the held runs at 1.25, 1.6 and 1.9 MHz sat on code 19, seven codes above threshold at 72 to 98 mV, and rose 219 to 264 kHz above the law, where a pull fitted at 44 and 75 mV gave 130 to 170 kHz. A pull in Hz per volt through the origin still missed at ff_hot (3.45 %).

The rise follows the excess gain, not the amplitude. Over the held runs of every corner it is a straight line in code - threshold, 33 to 39 kHz a code, with an offset of -24 to +65 kHz where the expander first holds the amplitude. The expander takes out the excess gain sigma A / A_ss, which the logistic envelope of the model already carries.

Fix: the model pulls the frequency by (pull_onset + pull_per_code d) A / A_ss, with d the codes above threshold, and the characterisation fits both terms to the four held runs (two codes at 1.5 MHz, one at each band end). The agreement points moved to 1.25, 1.6 and 1.9 MHz, apart from every frequency that the fit uses. model_agreement is then 0.90, 0.83 and 1.22 % at tt, ss_cold and ff_hot (`signoff sim signoff/cintone.toml model --corner tt,ss_cold,ff_hot -j 3 --samples 0`).
