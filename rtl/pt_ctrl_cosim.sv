// ==========================================================================
// pt_ctrl_cosim.sv   pt_ctrl on one input and one output vector
// ==========================================================================

// d_cosim maps a port vector by position, first node = most significant bit.
`timescale 1ns/1ps

module pt_ctrl_cosim (
    input  logic [2:0] din,   // {clk, en, comp}
    output logic [7:0] dout   // {hit, cal_done, cal, trim[4:0]}
);

    pt_ctrl u_ctrl (
        .clk       (din[2]),
        .en        (din[1]),
        .comp      (din[0]),
        .hit       (dout[7]),
        .cal_done  (dout[6]),
        .cal       (dout[5]),
        .trim      (dout[4:0])
    );

endmodule
