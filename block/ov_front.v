// Datapath front end of ovadder row cells. yosys flattens it into the
// structural netlist that the flow places and routes.

module ov_front #(
    parameter WIDTH = 16,
    parameter CONSTANT = 4'b1010
) (
    input  [WIDTH-1:0] a,
    output [WIDTH-1:0] y,
    output [3:0]       k
);

    genvar bit_index, stage;

    generate
        for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1) begin : lane
            localparam LENGTH = 2 + 2 * ((bit_index / 2) % 4);
            wire [LENGTH:0] chain;

            ov_buf_1 pin_buffer (.A(a[bit_index]), .X(chain[0]));

            // inverter chains in even lanes, buffer chains in odd ones, each closed by an inverter
            for (stage = 0; stage < LENGTH; stage = stage + 1) begin : link
                if (bit_index % 2 == 1 && stage < LENGTH - 1) begin : buffer
                    ov_buf_1 cell (.A(chain[stage]), .X(chain[stage + 1]));
                end else begin : inverter
                    ov_inv_1 cell (.A(chain[stage]), .Y(chain[stage + 1]));
                end
            end

            assign y[bit_index] = chain[LENGTH];
        end

        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : constant
            wire level;

            if (CONSTANT[bit_index]) begin : high
                ov_tie_1 tie (.HI(level), .LO());
            end else begin : low
                ov_tie_1 tie (.HI(), .LO(level));
            end

            ov_inv_1 inverter (.A(level), .Y(k[bit_index]));
        end
    endgenerate

endmodule
