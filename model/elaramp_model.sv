`timescale 1ns / 1ps

module elaramp_model #(
  parameter real STEP = 1000.0 / 64    // ns
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] code,
  input  logic       leak_en,
  output real        out,
  output logic       ovf
);

  localparam int BITS   = 6;
  localparam int CELLS  = 2 * BITS;    // N bits 0 to 5, then P bits 0 to 5
  localparam int NAMES  = 1 + 6 * BITS + 12;
  localparam int STATES = 4;

  // state indices
  localparam int SUM    = 0;
  localparam int OUT    = 1;
  localparam int FIRST  = 2;
  localparam int MILLER = 3;

  logic [BITS-1:0] n_on, p_on;
  logic            clear;

  elaramp_diff diff (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .n_on  (n_on),
    .p_on  (p_on),
    .ovf   (ovf),
    .clear (clear)
  );

  // parameter file
  string names [NAMES];
  real   values [NAMES];
  int    seen [NAMES];

  real vcm;
  real n_current [BITS], p_current [BITS];
  real n_delay [BITS], p_delay [BITS];
  real n_charge [BITS], p_charge [BITS];
  real capacitance, leak_conductance, clear_conductance;
  real sum_capacitance, load_capacitance;
  real stage1_gm, stage1_conductance, stage1_capacitance;
  real miller_capacitance, miller_resistance;
  real stage2_gm, stage2_conductance;

  function automatic void list_names();
    string groups [6];
    int    next;

    groups = '{"n_current", "p_current", "n_delay", "p_delay", "n_charge", "p_charge"};
    names[0] = "vcm";
    next = 1;
    foreach (groups[group])
      for (int bit_index = 0; bit_index < BITS; bit_index++) begin
        names[next] = $sformatf("%s_%0d", groups[group], bit_index);
        next++;
      end
    names[next]      = "capacitance";
    names[next + 1]  = "leak_conductance";
    names[next + 2]  = "clear_conductance";
    names[next + 3]  = "sum_capacitance";
    names[next + 4]  = "load_capacitance";
    names[next + 5]  = "stage1_gm";
    names[next + 6]  = "stage1_conductance";
    names[next + 7]  = "stage1_capacitance";
    names[next + 8]  = "miller_capacitance";
    names[next + 9]  = "miller_resistance";
    names[next + 10] = "stage2_gm";
    names[next + 11] = "stage2_conductance";
  endfunction

  function automatic int slot(input string name);
    for (int index = 0; index < NAMES; index++)
      if (names[index] == name)
        return index;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return values[slot(name)];
  endfunction

  function automatic real bit_value(input string group, input int bit_index);
    return value_of($sformatf("%s_%0d", group, bit_index));
  endfunction

  task automatic read_parameters();
    string path, line, name, extra;
    real   value;
    int    file, count, index, number;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "elaramp_model: no +model_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "elaramp_model: cannot open parameter file %s", path);

    list_names();
    foreach (seen[index])
      seen[index] = 0;

    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.substr(0, 0) == "#")
        continue;
      if (count != 2)
        $fatal(1, "elaramp_model: %s line %0d: expected a name and a number: %s", path, number, line);
      if (value != value || value - value != 0.0)
        $fatal(1, "elaramp_model: %s line %0d: %s is not finite", path, number, name);
      index = slot(name);
      if (index < 0)
        $fatal(1, "elaramp_model: %s line %0d: unknown parameter %s", path, number, name);
      if (seen[index] != 0)
        $fatal(1, "elaramp_model: %s line %0d: %s given twice", path, number, name);
      seen[index] = 1;
      values[index] = value;
    end
    $fclose(file);

    foreach (names[index])
      if (seen[index] == 0)
        $fatal(1, "elaramp_model: %s has no value for %s", path, names[index]);

    vcm = value_of("vcm");
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      n_current[bit_index] = bit_value("n_current", bit_index);
      p_current[bit_index] = bit_value("p_current", bit_index);
      n_delay[bit_index]   = bit_value("n_delay", bit_index);
      p_delay[bit_index]   = bit_value("p_delay", bit_index);
      n_charge[bit_index]  = bit_value("n_charge", bit_index);
      p_charge[bit_index]  = bit_value("p_charge", bit_index);
    end
    capacitance        = value_of("capacitance");
    leak_conductance   = value_of("leak_conductance");
    clear_conductance  = value_of("clear_conductance");
    sum_capacitance    = value_of("sum_capacitance");
    load_capacitance   = value_of("load_capacitance");
    stage1_gm          = value_of("stage1_gm");
    stage1_conductance = value_of("stage1_conductance");
    stage1_capacitance = value_of("stage1_capacitance");
    miller_capacitance = value_of("miller_capacitance");
    miller_resistance  = value_of("miller_resistance");
    stage2_gm          = value_of("stage2_gm");
    stage2_conductance = value_of("stage2_conductance");

    if (miller_resistance <= 0.0)
      $fatal(1, "elaramp_model: miller_resistance must be positive");
    if (capacitance <= 0.0)
      $fatal(1, "elaramp_model: capacitance must be positive");
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if (n_delay[bit_index] < 0.0 || p_delay[bit_index] < 0.0)
        $fatal(1, "elaramp_model: bit %0d has a negative delay", bit_index);
  endtask

  // noise current into sum, one value a step, only with +noise=PATH
  real noise_values [$];
  bit  noisy = 1'b0;

  task automatic read_noise();
    string path, line, extra;
    real   value;
    int    file, number;

    if (!$value$plusargs("noise=%s", path))
      return;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "elaramp_model: cannot open noise file %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      if ($sscanf(line, "%f %s", value, extra) != 1)
        $fatal(1, "elaramp_model: %s line %0d is not one number", path, number);
      if (value != value || value - value != 0.0)
        $fatal(1, "elaramp_model: %s line %0d is not finite", path, number);
      noise_values.push_back(value);
    end
    $fclose(file);
    if (noise_values.size() == 0)
      $fatal(1, "elaramp_model: the noise file %s is empty", path);
    noisy = 1'b1;
  endtask

  // current cells, signed into sum
  real cell_current [CELLS];
  real cell_charge [CELLS];
  real cell_delay [CELLS];      // ns

  task automatic list_cells();
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      cell_current[bit_index]        = -n_current[bit_index];
      cell_charge[bit_index]         = -n_charge[bit_index];
      cell_delay[bit_index]          = n_delay[bit_index] * 1e9;
      cell_current[BITS + bit_index] = p_current[bit_index];
      cell_charge[BITS + bit_index]  = p_charge[bit_index];
      cell_delay[BITS + bit_index]   = p_delay[bit_index] * 1e9;
    end
  endtask

  // E dx/dt = -Gm x + b i_in, x = (s, o, a, m)
  real e [STATES][STATES];
  real gm [STATES][STATES];
  real system [STATES][STATES];
  real inverse [STATES][STATES];
  real step_matrix [STATES][STATES];
  real input_vector [STATES];

  function automatic void write_matrices(input real conductance);
    real nulling;

    nulling = 1.0 / miller_resistance;
    foreach (e[row, column]) begin
      e[row][column]  = 0.0;
      gm[row][column] = 0.0;
    end

    e[SUM][SUM]       = sum_capacitance + capacitance;
    e[SUM][OUT]       = -capacitance;
    e[OUT][SUM]       = -capacitance;
    e[OUT][OUT]       = load_capacitance + capacitance;
    e[FIRST][FIRST]   = stage1_capacitance;
    e[MILLER][MILLER] = miller_capacitance;

    gm[SUM][SUM]       = conductance;
    gm[SUM][OUT]       = -conductance;
    gm[OUT][SUM]       = -conductance;
    gm[OUT][OUT]       = stage2_conductance + conductance + nulling;
    gm[OUT][FIRST]     = stage2_gm - nulling;
    gm[OUT][MILLER]    = nulling;
    gm[FIRST][SUM]     = -stage1_gm;
    gm[FIRST][OUT]     = -nulling;
    gm[FIRST][FIRST]   = stage1_conductance + nulling;
    gm[FIRST][MILLER]  = -nulling;
    gm[MILLER][OUT]    = nulling;
    gm[MILLER][FIRST]  = -nulling;
    gm[MILLER][MILLER] = nulling;
  endfunction

  // Gauss-Jordan with partial pivoting, system into inverse
  function automatic void invert();
    real work [STATES][2 * STATES];
    real factor, swap;
    int  pivot;

    foreach (system[row, column]) begin
      work[row][column]          = system[row][column];
      work[row][STATES + column] = (row == column) ? 1.0 : 0.0;
    end

    for (int column = 0; column < STATES; column++) begin
      pivot = column;
      for (int row = column + 1; row < STATES; row++)
        if ((work[row][column] < 0 ? -work[row][column] : work[row][column])
            > (work[pivot][column] < 0 ? -work[pivot][column] : work[pivot][column]))
          pivot = row;
      if (work[pivot][column] == 0.0)
        $fatal(1, "elaramp_model: singular step matrix");
      for (int index = 0; index < 2 * STATES; index++) begin
        swap                = work[column][index];
        work[column][index] = work[pivot][index];
        work[pivot][index]  = swap;
      end

      factor = work[column][column];
      for (int index = 0; index < 2 * STATES; index++)
        work[column][index] = work[column][index] / factor;
      for (int row = 0; row < STATES; row++)
        if (row != column) begin
          factor = work[row][column];
          for (int index = 0; index < 2 * STATES; index++)
            work[row][index] = work[row][index] - factor * work[column][index];
        end
    end

    foreach (inverse[row, column])
      inverse[row][column] = work[row][STATES + column];
  endfunction

  // trapezoidal rule: (E/h + Gm/2) x' = (E/h - Gm/2) x + b i_in
  function automatic void prepare_step(input real conductance);
    real h;

    h = STEP * 1e-9;
    write_matrices(conductance);
    foreach (system[row, column])
      system[row][column] = e[row][column] / h + gm[row][column] / 2;
    invert();
    foreach (step_matrix[row, column]) begin
      step_matrix[row][column] = 0.0;
      for (int index = 0; index < STATES; index++)
        step_matrix[row][column] += inverse[row][index] * (e[index][column] / h - gm[index][column] / 2);
    end
    foreach (input_vector[row])
      input_vector[row] = inverse[row][SUM];
  endfunction

  // cell switching, one delay after the step register's edge
  logic [CELLS-1:0] flowing = '0;    // current flowing at the start of the step in progress
  logic [CELLS-1:0] target  = '0;    // level the cell is switching to or holds
  logic [CELLS-1:0] pending = '0;
  real              switch_time [CELLS];
  real              flowing_current;
  bit               ready = 1'b0;

  always @(n_on or p_on) begin : note_switching
    logic [CELLS-1:0] level;

    wait (ready);
    for (int cell_index = 0; cell_index < CELLS; cell_index++) begin
      level[cell_index] = (cell_index < BITS) ? (n_on[cell_index] === 1'b1) : (p_on[cell_index - BITS] === 1'b1);
      if (level[cell_index] != target[cell_index]) begin
        if (pending[cell_index])
          $fatal(1, "elaramp_model: cell %0d switched again within its delay", cell_index);
        target[cell_index]      = level[cell_index];
        pending[cell_index]     = 1'b1;
        switch_time[cell_index] = $realtime + cell_delay[cell_index];
      end
    end
  end

  // mean current into sum over the step from start to stop (ns)
  function automatic real mean_current(input real start, input real stop);
    real current, fraction;

    current = flowing_current;
    for (int cell_index = 0; cell_index < CELLS; cell_index++)
      if (pending[cell_index] && switch_time[cell_index] < stop) begin
        fraction = (stop - (switch_time[cell_index] > start ? switch_time[cell_index] : start)) / STEP;
        if (target[cell_index])
          current += cell_current[cell_index] * fraction + cell_charge[cell_index] / (STEP * 1e-9);
        else
          current -= cell_current[cell_index] * fraction;
        flowing[cell_index] = target[cell_index];
        pending[cell_index] = 1'b0;
      end

    flowing_current = 0.0;
    for (int cell_index = 0; cell_index < CELLS; cell_index++)
      if (flowing[cell_index])
        flowing_current += cell_current[cell_index];
    return current;
  endfunction

  // step loop
  real s, o, a, m;
  real s_next, o_next, a_next;
  real conductance, built_for;
  bit  built;
  real start, current;

  initial begin
    read_parameters();
    read_noise();
    list_cells();
    s = 0.0;
    o = 0.0;
    a = 0.0;
    m = 0.0;
    flowing_current = 0.0;
    out = vcm;
    built = 1'b0;
    start = $realtime;
    ready = 1'b1;

    // Waits run to absolute instants, because half a step rounds to the picosecond.
    for (longint step_number = 1; ; step_number++) begin
      // clear and leak_en are taken at mid-step, they change on clock edges
      #(step_number * STEP - STEP / 2 - $realtime);
      conductance = (leak_en === 1'b1 ? leak_conductance : 0.0)
                  + (clear === 1'b1 ? clear_conductance : 0.0);
      if (!built || conductance != built_for) begin
        prepare_step(conductance);
        built_for = conductance;
        built = 1'b1;
      end
      #(step_number * STEP - $realtime);

      // Icarus indexes real arrays slowly in loops, so the product is written out.
      current = (pending == '0) ? flowing_current : mean_current(start, $realtime);
      if (noisy) begin
        if (step_number > noise_values.size())
          $fatal(1, "elaramp_model: the noise file ends at step %0d", noise_values.size());
        current += noise_values[step_number - 1];
      end
      s_next = input_vector[SUM] * current
             + step_matrix[SUM][SUM] * s + step_matrix[SUM][OUT] * o
             + step_matrix[SUM][FIRST] * a + step_matrix[SUM][MILLER] * m;
      o_next = input_vector[OUT] * current
             + step_matrix[OUT][SUM] * s + step_matrix[OUT][OUT] * o
             + step_matrix[OUT][FIRST] * a + step_matrix[OUT][MILLER] * m;
      a_next = input_vector[FIRST] * current
             + step_matrix[FIRST][SUM] * s + step_matrix[FIRST][OUT] * o
             + step_matrix[FIRST][FIRST] * a + step_matrix[FIRST][MILLER] * m;
      m      = input_vector[MILLER] * current
             + step_matrix[MILLER][SUM] * s + step_matrix[MILLER][OUT] * o
             + step_matrix[MILLER][FIRST] * a + step_matrix[MILLER][MILLER] * m;
      s = s_next;
      o = o_next;
      a = a_next;
      out = vcm + o;
      start = $realtime;
    end
  end

endmodule
