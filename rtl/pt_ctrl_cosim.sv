// pt_ctrl_cosim: pt_ctrl with one input and one output vector, the form that
// ngspice's d_cosim (Icarus, simulation="ivlng") connects by position.
// In d_cosim the first node of a port vector is the most significant bit:
// the instance [clk en comp] [hit cal_done cal trim4 .. trim0] in
// rtl/pt_ctrl_cosim.spice maps onto the vectors below.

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
