      {2'd2, 5'd20}: pump_code = 10;
      {2'd2 5'd21}: pump_code = 4'd9;
