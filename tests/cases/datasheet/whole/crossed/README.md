# Hand-made crossed run

The files in this folder are hand-made test inputs for `tests/test_datasheet.py`, not the output of a signoff run. They follow the shape of a whole `signoff run signoff/crossed.toml` report and its `spec/values.csv`, with nineteen rows at the eleven crossed corners and four sampled rows (stage_vod_samples, stage_vod_w3_samples, stage_vod_other_samples and stage_vod_other_w3_samples) with three samples at each of ff_hot_1v71_low and ff_hot_1v71_high. Every figure in them is invented for the tests.

The far-end VOD of the output stage deck (`stage_vod`) holds two values at two corners, so that the worst of a window can be checked. At ff_hot_1v71_low the upper value (376.6 mV) is the worst, and at ss_cold_1v71_low the lower value (323.4 mV) is.
