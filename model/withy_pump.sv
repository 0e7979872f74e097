`timescale 1ns / 1ps

// three modules of one interface share this file
/* verilator lint_off DECLFILENAME */

module withy_pump #(
    parameter real half_period = 50e-9,
    parameter real cload = 500e-12,
    parameter real vstart = 0.0,
    parameter real timestep = 1e-9,
    parameter real cfly = 30.42e-12,
    parameter real ctop = 0.493e-12,
    parameter real cbottom = 0.253e-12,
    parameter real r_recharge = 191.1,
    parameter real r_transfer = 213.6,
    parameter real t_recharge = 45.92e-9,
    parameter real t_transfer = 48.21e-9,
    parameter real r_residual = -72.9,
    parameter real vdrop = 10.96e-3,
    parameter real reversion = 4.22e-3,
    parameter real q_drive = 1.146e-12,
    parameter real rdiv = 1.0e6,
    parameter real ratio = 0.4,
    parameter real offset = -61e-6,
    parameter real delay_rise = 20.66e-9,
    parameter real delay_fall = 25.30e-9,
    parameter real i_comparator = 2.95e-6,
    // an estimate, since no block run measures the clock and logic current
    parameter real i_logic = 1.0e-6
) (
    input  real  vin,
    input  real  iload,
    input  real  vref,
    input  logic clk,
    input  logic en,
    input  logic regdis,
    output real  vout,
    output real  iin,
    output logic skip
);

    logic cmp, clkg;
    real  iin_stage;

    skipctl control (
        .CLK(clk),
        .EN(en),
        .REGDIS(regdis),
        .CMP(cmp),
        .CLKG(clkg),
        .SKIP(skip)
    );

    pump_stage #(
        .half_period(half_period), .cload(cload), .vstart(vstart), .timestep(timestep),
        .cfly(cfly), .ctop(ctop), .cbottom(cbottom),
        .r_recharge(r_recharge), .r_transfer(r_transfer), .t_recharge(t_recharge), .t_transfer(t_transfer),
        .r_residual(r_residual),
        .vdrop(vdrop), .reversion(reversion), .q_drive(q_drive), .rdiv(rdiv)
    ) stage (
        .clkg(clkg),
        .en(en),
        .vin(vin),
        .iload(iload),
        .vout(vout),
        .iin(iin_stage)
    );

    rail_comparator #(
        .ratio(ratio), .offset(offset), .delay_rise(delay_rise), .delay_fall(delay_fall)
    ) compare (
        .vout(vout),
        .vref(vref),
        .en(en),
        .cmp(cmp)
    );

    // the comparator's bias and the logic draw from VIN whenever EN is high
    assign iin = iin_stage + (en ? i_comparator + i_logic : 0.0);

endmodule

// Defaults are the figures that the model bench fitted at tt and VIN 1.62 V on the extracted
// core. The per-transfer form below holds for cload much larger than cfly.
module pump_stage #(
    parameter real half_period = 50e-9,
    parameter real cload = 500e-12,
    parameter real vstart = 0.0,
    parameter real timestep = 1e-9,

    // flying capacitor and its parasitics, per plate
    parameter real cfly = 30.42e-12,
    parameter real ctop = 0.493e-12,
    parameter real cbottom = 0.253e-12,

    // loops: recharge is the driver nmos and MNA, transfer the driver pmos and MPA
    parameter real r_recharge = 191.1,
    parameter real r_transfer = 213.6,
    parameter real t_recharge = 45.92e-9,
    parameter real t_transfer = 48.21e-9,

    // output resistance that the loop formula leaves out, fitted between two loads
    parameter real r_residual = -72.9,

    // intercept loss beyond the top-plate share, share of each packet that flows back
    parameter real vdrop = 10.96e-3,
    parameter real reversion = 4.22e-3,

    // drive charge per transfer: drivers, phase generator, auxiliary pump and gates
    parameter real q_drive = 1.146e-12,

    parameter real rdiv = 1.0e6
) (
    input  logic clkg,
    input  logic en,
    input  real  vin,
    input  real  iload,
    output real  vout,
    output real  iin
);

    real fclk, cseries, a, b, rout, tau_transfer, arrival;
    real charge_in, in_flight;
    realtime last_transfer;

    // output resistance of the two loops in series with the capacitor
    initial begin
        fclk = 0.5 / half_period;
        cseries = cfly * cload / (cfly + cload);
        a = $exp(-t_recharge / (r_recharge * cfly));
        b = $exp(-t_transfer / (r_transfer * cseries));
        rout = (1.0 - a * b) / (2.0 * fclk * cfly * (1.0 - a) * (1.0 - b)) + r_residual;
        tau_transfer = r_transfer * cseries;
        arrival = 1.0 - $exp(-timestep / tau_transfer);
        in_flight = 0.0;
        vout = vstart;
        iin = 0.0;
        charge_in = 0.0;
        last_transfer = -1.0e9;
    end

    function automatic real open_circuit(input real supply);
        open_circuit = supply * (1.0 + cfly / (cfly + ctop)) - vdrop;
    endfunction

    // The packet is taken against the level before the edge and reaches the rail with the
    // transfer loop's time constant, so the load's elastance is added less the share that the
    // late arrival takes from the mean. The mean VOUT then falls by exactly rout times the load
    // current.
    function automatic real packet(input real level, input real supply);
        real q;
        q = (open_circuit(supply) - level) / (2.0 * fclk * rout + (0.5 - tau_transfer / half_period) / cload);
        packet = q > 0.0 ? q : 0.0;
    endfunction

    // one transfer at every CLKG edge
    always @(clkg) begin
        real q;
        if (en && !$isunknown(clkg)) begin
            q = packet(vout, vin);
            charge_in = 2.0 * q + ctop * (vout - vin) + cbottom * vin + q_drive;
            in_flight = in_flight + (1.0 - reversion) * q;
            last_transfer = $realtime;
            iin = charge_in / half_period;
        end
    end

    // arrival of the packets in flight, droop with the sink and the divider, and the supply
    // charge spread over its half-period
    always begin
        real sink;
        #(timestep * 1.0e9);
        sink = iload * (1.0 - $exp(-(vout > 0.0 ? vout : 0.0) / 50.0e-3)) + vout / rdiv;
        vout = vout + (arrival * in_flight - sink * timestep) / cload;
        in_flight = in_flight * (1.0 - arrival);
        if ($realtime - last_transfer >= half_period * 1.0e9)
            iin = 0.0;
    end

endmodule

module rail_comparator #(
    parameter real ratio = 0.4,
    parameter real offset = -61e-6,
    parameter real delay_rise = 20.66e-9,
    parameter real delay_fall = 25.30e-9
) (
    input  real  vout,
    input  real  vref,
    input  logic en,
    output logic cmp
);

    logic above;

    // offset is referred to the divider tap
    always_comb above = en && (ratio * vout > vref + offset);

    initial cmp = 1'b0;

    always @(above)
        if (above) cmp <= #(delay_rise * 1.0e9) 1'b1;
        else       cmp <= #(delay_fall * 1.0e9) 1'b0;

endmodule
