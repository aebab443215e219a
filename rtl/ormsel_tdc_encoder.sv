// TDC encoder

module ormsel_tdc_encoder (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              clear,
    input  logic [63:0]       tdc_q,
    input  logic              tdc_sign,
    output logic [6:0]        ones,
    output logic              sign,
    output logic signed [6:0] error,
    output logic              saturated,
    output logic              saturated_now,
    output logic signed [6:0] error_now
);

  localparam logic [6:0] MID_SCALE = 7'd32;

  logic [6:0]  count;
  logic        full;
  logic        empty;
  logic        late;
  logic        direction;

  // Count ones, so a bubble costs one step and no more
  // The count works on the TDC outputs themselves, which hold from shortly after the later
  // edge, so the code needs no register of its own and the loop loses no cycle to it.
  always_comb begin
    count = '0;
    for (int i = 0; i < 64; i++) count = count + 7'(tdc_q[i]);
  end

  // Tell whether at most one bit of a word is clear
  function automatic logic one_clear_at_most(input logic [63:0] word);
    logic [63:0] all_set, most_one;
    all_set  = word;
    most_one = '1;
    for (int level = 0; level < 6; level++)
      for (int i = 0; i < 32; i++)
        if (i < (32 >> level)) begin
          most_one[i] = (all_set[2*i] && most_one[2*i+1]) || (most_one[2*i] && all_set[2*i+1]);
          all_set[i]  = all_set[2*i] && all_set[2*i+1];
        end
    return most_one[0];
  endfunction

  // Detect either end of the span, one bubble allowed
  // A reduction tree beside the count, so the ends are known as early as the count.
  assign full  = one_clear_at_most(tdc_q);
  assign empty = one_clear_at_most(~tdc_q);

  // Keep the direction of the first saturated reading
  // Beyond the span the arbiter decides, so a div edge more than half a reference period
  // late reads as early for the following edge. While readings stay saturated, the first
  // direction holds, so a cycle slip never reverses the correction. A preset clears the held
  // direction, because the codes after it belong to a new phase.
  assign direction = saturated && !clear ? late : tdc_sign;

  // Pass the code of this edge on before it is registered, for the phase bring-in
  assign saturated_now = full || empty;
  assign error_now     = $signed(count - MID_SCALE);

  // Read the code on the reference edge
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ones      <= MID_SCALE;
      sign      <= 1'b0;
      error     <= '0;
      saturated <= 1'b0;
      late      <= 1'b0;
    end else begin
      ones      <= count;
      sign      <= tdc_sign;
      saturated <= full || empty;
      late      <= (full || empty) && direction;
      if (full || empty) error <= direction ? 7'sd32 : -7'sd32;
      else error <= error_now;
    end

endmodule
