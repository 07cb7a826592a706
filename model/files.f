model/wiltap_model.sv
model/wiltap_model_chain.sv
model/wiltap_model_bias.sv
model/wiltap_model_pfd.sv
model/wiltap_model_cp.sv
model/wiltap_model_lpf.sv
model/wiltap_model_lockdet.sv
model/wiltap_model_vcmon.sv
model/wiltap_model_sigflops.sv
model/wiltap_model_div8.sv
model/wiltap_model_lor.sv
model/wiltap_model_strobe.sv
