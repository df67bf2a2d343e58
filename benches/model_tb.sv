// the model's bench: the whole-macro fixture's pins and timing around kt_macro_m
// +scenario=frames  reset release, then 240/50, 110/100 and 300/0 ns frames; waveform to +wave=PATH,
//                   ended 30 ns after the first locked 240/50 frame, as the transistor deck;
//                   +force_trace=PATH drives the code from another run's trace, open loop
// +scenario=step    as frames, with VDD from +vdd_from to +vdd_to in 1 us at +step_us; a line a
//                   calibration cycle to +cycles=PATH, until +stop_us; +wave=PATH optional
// +scenario=ramp    VDD from +vdd_from to +vdd_to and temperature from +temp_from to +temp_to over
//                   +ramp_us, 240/50 ns in every frame; cycle lines to +cycles=PATH
`timescale 1ns / 1fs
// WAIT_CYCLES: the enable wait of the fixture and of the model's controller, from benches/model.tcl
module model_tb #(
    parameter int WAIT_CYCLES = 0
);

  // the fixture's timing: cks rises at 10 ns + n 20 ns, reset release at trel, ten periods after
  // the enable wait as in benches/macro_fixture.spice, frames from tf0
  localparam int NREL = 25 * WAIT_CYCLES + 10;
  localparam real TCK0 = 10.0;
  localparam real TREL = TCK0 + 10.0 + NREL * 20.0;
  localparam real TF0 = TCK0 + (NREL + 2) * 20.0;
  localparam real TIN = 100.0;

  real vdd, temp_c;
  logic en, rst_n, cks, cka, ckb;
  logic cko, arm, lock;
  logic [6:0] code;
  logic [5:0] trim;

  defparam dut.ctrl.WAIT_CYCLES = WAIT_CYCLES;

  kt_macro_m dut (
      .vdd(vdd), .temp_c(temp_c), .en(en), .rst_n(rst_n), .cks(cks), .cka(cka), .ckb(ckb),
      .cko(cko), .arm(arm), .lock(lock), .code(code), .trim(trim)
  );

  string scenario, wave_path, cycles_path, last;
  real vdd_ref, vdd_from, vdd_to, temp_from, temp_to, step_us, ramp_us, stop_us;
  int wave_fd, cycles_fd;

  function automatic real plusreal(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "no +%s", name);
    return value;
  endfunction

  initial begin
    if (WAIT_CYCLES == 0 || WAIT_CYCLES != dut.ctrl.WAIT_CYCLES)
      $fatal(1, "WAIT_CYCLES %0d, the controller's %0d", WAIT_CYCLES, dut.ctrl.WAIT_CYCLES);
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario");
    vdd_ref = kt_params_pkg::kt_param("vdd_ref_v");
    temp_c = kt_params_pkg::kt_param("temp_ref_c");
    vdd = vdd_ref;
    wave_fd = 0;
    cycles_fd = 0;
    if ($value$plusargs("wave=%s", wave_path)) begin
      wave_fd = $fopen(wave_path, "w");
      if (wave_fd == 0) $fatal(1, "cannot write %s", wave_path);
      $fwrite(wave_fd, "time vdd_pin rst_n_pin lock_pin arm_pin cka_pin ckb_pin cko_pin");
      for (int k = 0; k < 7; k++) $fwrite(wave_fd, " code%0d_pin", k);
      for (int k = 0; k < 6; k++) $fwrite(wave_fd, " trim%0d_pin", k);
      $fwrite(wave_fd, " vc_a vc_b vc_r troa trob tror read cki\n");
      last = row();
    end
    if (scenario == "frames") begin
      if (wave_fd == 0) $fatal(1, "no +wave");
      stop_us = (TF0 + 16000.0) / 1000.0;
    end else if (scenario == "step" || scenario == "ramp") begin
      if (!$value$plusargs("cycles=%s", cycles_path)) $fatal(1, "no +cycles");
      cycles_fd = $fopen(cycles_path, "w");
      if (cycles_fd == 0) $fatal(1, "cannot write %s", cycles_path);
      vdd_from = plusreal("vdd_from");
      vdd_to = plusreal("vdd_to");
      stop_us = plusreal("stop_us");
      vdd = vdd_from;
      if (scenario == "step") begin
        step_us = plusreal("step_us");
      end else begin
        temp_from = plusreal("temp_from");
        temp_to = plusreal("temp_to");
        ramp_us = plusreal("ramp_us");
        temp_c = temp_from;
      end
    end else begin
      $fatal(1, "unknown scenario %s", scenario);
    end
  end

  // pins
  // EN is the controller's full reset: a low pulse before the first CKS edge stands for the
  // zero state that d_cosim's two-state controller starts from in the transistor runs
  initial begin
    en = 1'b0;
    rst_n = 1'b0;
    #1.0 en = 1'b1;
    #(TREL - 1.0) rst_n = 1'b1;
  end

  initial begin
    cks = 1'b0;
    #(TCK0);
    forever begin
      cks = 1'b1;
      #10.0 cks = 1'b0;
      #10.0;
    end
  end

  // inputs 100 ns into a frame: 240/50, 110/100, 300/0 and 0/0 in turn, or 240/50 in every frame
  initial begin
    cka = 1'b0;
    #(TF0 + 4000.0 + TIN);
    forever begin
      cka = 1'b1;
      #240.0 cka = 1'b0;
      #760.0;
      if (scenario != "ramp") begin
        cka = 1'b1;
        #110.0 cka = 1'b0;
        #890.0 cka = 1'b1;
        #300.0 cka = 1'b0;
        #1700.0;
      end
    end
  end

  initial begin
    ckb = 1'b0;
    #(TF0 + 4000.0 + TIN);
    forever begin
      ckb = 1'b1;
      #50.0 ckb = 1'b0;
      #950.0;
      if (scenario != "ramp") begin
        ckb = 1'b1;
        #100.0 ckb = 1'b0;
        #2900.0;
      end
    end
  end

  // supply and temperature
  initial begin
    #1;
    if (scenario == "step") begin
      #(step_us * 1000.0 - 1.0);
      for (int k = 1; k <= 1000; k++) begin
        vdd = vdd_from + (vdd_to - vdd_from) * k / 1000.0;
        #1.0;
      end
    end else if (scenario == "ramp") begin
      #(TF0 + 4000.0 - 1.0);
      for (real t = 0.0; t <= ramp_us * 1000.0; t += 10.0) begin
        vdd = vdd_from + (vdd_to - vdd_from) * t / (ramp_us * 1000.0);
        temp_c = temp_from + (temp_to - temp_from) * t / (ramp_us * 1000.0);
        #10.0;
      end
    end
  end

  initial begin
    #(stop_us * 1000.0);
    finish();
  end

  task automatic finish();
    if (wave_fd != 0) $fclose(wave_fd);
    if (cycles_fd != 0) $fclose(cycles_fd);
    $finish;
  endtask

  // waveform in ngspice's wrdata form: pins at 0 or VDD, capacitor voltages, trips and phases.
  // each change writes the values before and after it at the same time, so that a crossing of
  // half the supply lies at the change

  function automatic string level(input logic x);
    return $sformatf(" %.4f", x === 1'b1 ? vdd : 0.0);
  endfunction

  function automatic string row();
    string s;
    s = {level(1'b1), level(rst_n), level(lock), level(arm), level(cka), level(ckb), level(cko)};
    for (int k = 0; k < 7; k++) s = {s, level(code[k])};
    for (int k = 0; k < 6; k++) s = {s, level(trim[k])};
    s = {s, $sformatf(" %.6f %.6f %.6f", dut.reg_a.voltage(), dut.reg_b.voltage(), dut.reg_r.voltage())};
    s = {s, level(dut.troa), level(dut.trob), level(dut.tror), level(dut.read), level(dut.cki)};
    return s;
  endfunction

  always @(rst_n or lock or arm or cka or ckb or cko or code or trim or dut.troa or dut.trob
           or dut.tror or dut.read or dut.cki or dut.pre or dut.ckr or dut.sta or dut.stb or dut.str)
    if (wave_fd != 0) begin
      $fwrite(wave_fd, "%.12e%s\n", $realtime * 1e-9, last);
      last = row();
      $fwrite(wave_fd, "%.12e%s\n", $realtime * 1e-9, last);
    end

  // capacitor voltages every 10 ns between changes
  initial begin
    #0;
    forever begin
      #10.0;
      if (wave_fd != 0) begin
        last = row();
        $fwrite(wave_fd, "%.12e%s\n", $realtime * 1e-9, last);
      end
    end
  end

  // open loop: the dac, the masters' gate and the code pins take the code of another run, a
  // "time_ns code" line at each change, while the controller goes on with its own
  string trace_path;
  int trace_fd, traced_code, trace_lines;
  real trace_ns;
  initial
    if ($value$plusargs("force_trace=%s", trace_path)) begin
      trace_fd = $fopen(trace_path, "r");
      if (trace_fd == 0) $fatal(1, "cannot read %s", trace_path);
      trace_lines = 0;
      while ($fscanf(trace_fd, "%f %d\n", trace_ns, traced_code) == 2) begin
        if (trace_ns < $realtime || traced_code < 0 || traced_code > 127)
          $fatal(1, "code trace line %f %0d out of order or range", trace_ns, traced_code);
        #(trace_ns - $realtime);
        force dut.code = traced_code[6:0];
        trace_lines++;
      end
      if (!$feof(trace_fd) || trace_lines == 0) $fatal(1, "unreadable line in %s", trace_path);
      $fclose(trace_fd);
    end

  // the run ends 30 ns after the first locked 240/50 frame, as the transistor deck's
  logic seen;
  initial seen = 1'b0;
  always @(posedge arm)
    if (lock && cka === 1'b0 && scenario == "frames") begin
      // the frame's case: its start is 80 ns before ARM
      int frame;
      frame = int'(($realtime - 80.0 - TF0 - 4000.0) / 1000.0);
      if ($realtime > TF0 + 4000.0 && frame % 4 == 0) seen = 1'b1;
    end
  always @(posedge seen) begin
    #(1000.0 - 80.0 + 30.0);
    finish();
  end

  // a line a calibration cycle at the decision edge: time, supply, temperature, phase, code,
  // trim, lock, the replica's discharge time of the cycle just decided, and the last CKO width
  real cki_rise, tror_rise, cko_rise, cko_width;
  initial begin
    cki_rise = 0.0;
    tror_rise = 0.0;
    cko_width = 0.0;
  end
  always @(posedge dut.cki) cki_rise = $realtime;
  always @(posedge dut.tror) tror_rise = $realtime;
  always @(posedge cko) cko_rise = $realtime;
  always @(negedge cko) cko_width = $realtime - cko_rise;

  always @(posedge cks)
    if (cycles_fd != 0 && dut.ctrl.decide === 1'b1)
      $fwrite(cycles_fd, "%.3f %.5f %.3f %0d%0d %0d %0d %0d %.4f %.4f\n", $realtime, vdd, temp_c,
              dut.ctrl.phase[1], dut.ctrl.phase[0], code, trim, lock,
              tror_rise > cki_rise ? tror_rise - cki_rise : -1.0, cko_width);

endmodule
