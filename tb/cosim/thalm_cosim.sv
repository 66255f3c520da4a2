// Thalm logic for co-simulation in ngspice
`timescale 1ns/1ps

module thalm_cosim (
  input  wire ref_in,
  input  wire por_n,
  input  wire div3,
  input  wire early,
  input  wire in_window,
  input  wire ref_lost,
  output wire band3, band2, band1, band0,
  output wire code4, code3, code2, code1, code0,
  output wire trim4, trim3, trim2, trim1, trim0,
  output wire bias_en,
  output wire ring_en,
  output wire inj_en,
  output wire rst_n,
  output wire cmp_en,
  output wire pump_en,
  output wire hold_n,
  output wire preset_en,
  output wire locked
);

  parameter int BIAS_CYCLES = 50;
  parameter int PRESET_CYCLES = 50;
  parameter int SETTLE_CYCLES = 50;

  logic       sel = 1'b0, write = 1'b0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [4:0] code, trim;

  thalm_ctrl #(.BIAS_CYCLES(BIAS_CYCLES), .PRESET_CYCLES(PRESET_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES)) ctrl (
    .ref_in, .por_n, .sel, .write, .addr, .wdata, .rdata,
    .div3, .early, .in_window, .ref_lost,
    .band, .code, .trim, .bias_en, .ring_en, .inj_en, .rst_n,
    .cmp_en, .pump_en, .hold_n, .preset_en, .locked
  );

  assign {band3, band2, band1, band0} = band;
  assign {code4, code3, code2, code1, code0} = code;
  assign {trim4, trim3, trim2, trim1, trim0} = trim;

  // Drive one register write from a falling edge of ref_in
  // The register block samples on the rising edge between, so writes follow each other
  // on successive falling edges and the last is cleared on the next.
  task automatic write_reg(input logic [3:0] where, input logic [7:0] value);
    @(negedge ref_in);
    sel = 1'b1;
    write = 1'b1;
    addr = where;
    wdata = value;
  endtask

  // Wait for a falling edge of ref_in at or after a time in ns
  task automatic wait_until(input int at_ns);
    while ($realtime < at_ns)
      @(negedge ref_in);
  endtask

  // Load the codes given as plusargs, then enable
  // +band=N, +code=N and +trim=N fix those codes and skip their searches. +sleep_at_ns=T
  // writes sleep to CTRL on a falling edge of ref_in after T, and +wake_at_ns=T clears it
  // the same way.
  initial begin
    int value, sleep_ns, wake_ns;
    logic [7:0] control;
    control = 8'h01;
    @(posedge por_n);
    if ($value$plusargs("band=%d", value)) begin
      write_reg(4'd2, value[7:0]);
      control |= 8'h08;
    end
    if ($value$plusargs("code=%d", value)) begin
      write_reg(4'd3, value[7:0]);
      control |= 8'h10;
    end
    if ($value$plusargs("trim=%d", value)) begin
      write_reg(4'd4, value[7:0]);
      control |= 8'h20;
    end
    write_reg(4'd0, control);
    @(negedge ref_in);
    sel = 1'b0;
    write = 1'b0;

    // Standby and wake
    if ($value$plusargs("sleep_at_ns=%d", sleep_ns)) begin
      wait_until(sleep_ns);
      write_reg(4'd0, control | 8'h02);
      @(negedge ref_in);
      sel = 1'b0;
      write = 1'b0;
      if ($value$plusargs("wake_at_ns=%d", wake_ns)) begin
        wait_until(wake_ns);
        write_reg(4'd0, control);
        @(negedge ref_in);
        sel = 1'b0;
        write = 1'b0;
      end
    end
  end

endmodule
