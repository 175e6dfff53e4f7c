// =============================================================================
// vaskor_ones_count.sv   Ones count of a 16-bit word
// =============================================================================
module vaskor_ones_count (
    input  logic [15:0] bits,
    output logic [4:0]  count
);

    wire [15:0] pairs;
    wire [11:0] quads;
    wire [7:0]  octets;

    // Adder tree
    for (genvar i = 0; i < 8; i++) begin : pair_sums
        assign pairs[2*i +: 2] = {1'b0, bits[2*i]} + {1'b0, bits[2*i+1]};
    end

    for (genvar i = 0; i < 4; i++) begin : quad_sums
        assign quads[3*i +: 3] = {1'b0, pairs[4*i +: 2]} + {1'b0, pairs[4*i+2 +: 2]};
    end

    for (genvar i = 0; i < 2; i++) begin : octet_sums
        assign octets[4*i +: 4] = {1'b0, quads[6*i +: 3]} + {1'b0, quads[6*i+3 +: 3]};
    end

    assign count = {1'b0, octets[3:0]} + {1'b0, octets[7:4]};

endmodule
