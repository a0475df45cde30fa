// test table in the form the pump table generator writes
      {2'd0, 5'd7}: pump_code = 4'd12;
      {2'd2, 5'd20}: pump_code = 4'd10;
      {2'd2, 5'd21}: pump_code = 4'd9;
