rtl/newtap_sync.sv
rtl/newtap_reset_sync.sv
rtl/newtap_counter.sv
rtl/newtap_thermometer.sv
rtl/newtap_logic.sv
model/newtap_table.sv
model/newtap_slicer_model.sv
model/newtap_wdac_model.sv
model/newtap_model.sv
