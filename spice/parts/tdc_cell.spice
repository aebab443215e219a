* TDC Vernier cells

* Reference stage slowed by one step
.subckt tdc_cell_late clock_in data_in clock_out data_out q vdd vss
Xclock clock_in clock_mid clock_out vdd vss tdc_stage
Xdata data_in data_mid data_out vdd vss tdc_stage
* Trim on the inner node only, so both chains reach the sampler with the same edge.
* A 0.6 um pair gives 10.5 ps at tt, 14.7 ps at ss_hot and 7.9 ps at ff_cold.
Xtm clock_mid vdd vss tdc_trim w=0.6u
Xs clock_out data_out q vdd vss tdc_sampler
.ends tdc_cell_late

* First reference stage, slowed by half a step
.subckt tdc_cell_late_first clock_in data_in clock_out data_out q vdd vss
Xclock clock_in clock_mid clock_out vdd vss tdc_stage
Xdata data_in data_mid data_out vdd vss tdc_stage
* Half the trim of a full step
Xtm clock_mid vdd vss tdc_trim w=0.3u
Xs clock_out data_out q vdd vss tdc_sampler
.ends tdc_cell_late_first

* Divider stage slowed by one step
.subckt tdc_cell_early clock_in data_in clock_out data_out q vdd vss
Xclock clock_in clock_mid clock_out vdd vss tdc_stage
Xdata data_in data_mid data_out vdd vss tdc_stage
* Trim on the inner node only, so both chains reach the sampler with the same edge.
* A 0.6 um pair gives 10.5 ps at tt, 14.7 ps at ss_hot and 7.9 ps at ff_cold.
Xtm data_mid vdd vss tdc_trim w=0.6u
Xs clock_out data_out q vdd vss tdc_sampler
.ends tdc_cell_early

* First divider stage, slowed by half a step
.subckt tdc_cell_early_first clock_in data_in clock_out data_out q vdd vss
Xclock clock_in clock_mid clock_out vdd vss tdc_stage
Xdata data_in data_mid data_out vdd vss tdc_stage
* Half the trim of a full step
Xtm data_mid vdd vss tdc_trim w=0.3u
Xs clock_out data_out q vdd vss tdc_sampler
.ends tdc_cell_early_first
