    always_comb pump_code = 4'd1;
