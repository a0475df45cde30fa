    always_comb begin
      unique case ({ratio, band})
      {2'd0, 5'd20}: pump_code = 4'd3;
      {2'd1, 5'd20}: pump_code = 4'd7;
      {2'd2, 5'd19}: pump_code = 4'd9;
      {2'd2, 5'd20}: pump_code = 4'd10;
      {2'd2, 5'd21}: pump_code = 4'd11;
      default: pump_code = 4'd1;
      endcase
    end
