# Amplitude runs took the mean off twice

## Symptom
Over the 40 seeds at ss_cold (CI of 05d16fe) the seeds bench's detector error, the detector's reading against the true peak in the whole circuit, followed OUT's rest offset almost exactly: a line through the 39 seeds that ran had a slope of 1.02 and a correlation of 0.97, from -14.8 to +16.2 mV. The window bench, which drives OUT's net, read -5.5 to +6.8 mV for the detector on the same seeds. The earlier outlier, seed 17 with OUT 19.6 mV above VCM and a detector reading 12.8 mV high (doc/notes/dc-loop-trim-range.md), was the same effect.

## Cause
The held amplitude runs of the threshold bench (used by the seeds and model benches) and the table bench took each peak about the record's mean, which waveform.peaks already returns, and then took that mean off once more. Their amplitude was the true peak less OUT's offset, and the detector error the reading less that, so the offset showed up in both. The model's amplitude law was shifted by the same amount at each seed, and the calibrated peak and the THD at it were read from the shifted law. The calibration bench's own amplitude was right.

## Fix
One measurement, waveform.mean_peak, gives the mean peak about a window's own mean; the calibration, threshold and table benches use it, and tests/test_measure.py checks it with offsets of both signs.
