// Real-number model of the TURNIP channel as seen from the hit pin.
`timescale 1ps / 1fs

module turnip_model #(
  parameter real REGENERATION_PS = 110.0,   // latch time constant at slow_cold
  parameter real WINDOW_PS       = 1.0      // hit distance below which the latch is slow
) (
  input  logic       hit,
  input  logic [7:0] code1,
  input  logic [7:0] code2,
  input  logic [7:0] code3,
  input  logic [7:0] code4,
  input  logic [7:0] code5,
  input  real        bias_scale,            // DAC currents against their settled value
  output logic [4:0] therm,
  output real        edge1_ps,              // E_k at the present codes, no jitter
  output real        edge2_ps,
  output real        edge3_ps,
  output real        edge4_ps,
  output real        edge5_ps
);

  // PARAMETERS
  real period_ps;
  real phase_step_ps;
  real jitter_ps;
  real t0_ps [5];
  real q_ps_ua [5];
  real i0_ua [5];
  real weight_ua [5][8];
  real fall_ps [5];
  real offset_ps [5];
  real offset_slope [5];
  real offset_ref_ps [5];
  real settle_ps [5];

  real value [string];

  function automatic string key_list(input int index);
    int position;
    int field;
    if (index < 3) begin
      case (index)
        0:       return "period_ps";
        1:       return "phase_step_ps";
        default: return "jitter_ps";
      endcase
    end
    position = (index - 3) / 16 + 1;
    field = (index - 3) % 16;
    case (field)
      0:  return $sformatf("cell%0d_t0_ps", position);
      1:  return $sformatf("cell%0d_q_ps_ua", position);
      2:  return $sformatf("cell%0d_i0_ua", position);
      11: return $sformatf("cell%0d_fall_ps", position);
      12: return $sformatf("flop%0d_offset_ps", position);
      13: return $sformatf("flop%0d_offset_slope", position);
      14: return $sformatf("flop%0d_offset_ref_ps", position);
      15: return $sformatf("flop%0d_settle_ps", position);
      default: return $sformatf("cell%0d_w%0d_ua", position, field - 3);
    endcase
  endfunction

  localparam int KEYS = 3 + 5 * 16;

  // Words of a line, up to its comment
  function automatic void split_line(input string line, ref string words [$]);
    string word;
    words.delete();
    word = "";
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") break;
      if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[i])};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Decimal number with optional sign, fraction and exponent, nothing else
  function automatic bit is_number(input string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  task automatic read_params(input string path);
    int    file;
    int    line_number;
    string line;
    string words [$];
    bit    known [string];

    for (int i = 0; i < KEYS; i++) known[key_list(i)] = 1'b1;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      split_line(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2)
        $fatal(1, "model: %s line %0d is not a name and a value", path, line_number);
      if (!known.exists(words[0]))
        $fatal(1, "model: %s line %0d has unknown key %s", path, line_number, words[0]);
      if (value.exists(words[0]))
        $fatal(1, "model: %s line %0d repeats key %s", path, line_number, words[0]);
      if (!is_number(words[1]))
        $fatal(1, "model: %s line %0d value %s is not a number", path, line_number, words[1]);
      value[words[0]] = words[1].atoreal();
    end
    $fclose(file);

    for (int i = 0; i < KEYS; i++)
      if (!value.exists(key_list(i))) $fatal(1, "model: %s lacks key %s", path, key_list(i));

    period_ps     = value["period_ps"];
    phase_step_ps = value["phase_step_ps"];
    jitter_ps     = value["jitter_ps"];
    for (int k = 0; k < 5; k++) begin
      t0_ps[k]         = value[$sformatf("cell%0d_t0_ps", k + 1)];
      q_ps_ua[k]       = value[$sformatf("cell%0d_q_ps_ua", k + 1)];
      i0_ua[k]         = value[$sformatf("cell%0d_i0_ua", k + 1)];
      fall_ps[k]       = value[$sformatf("cell%0d_fall_ps", k + 1)];
      offset_ps[k]     = value[$sformatf("flop%0d_offset_ps", k + 1)];
      offset_slope[k]  = value[$sformatf("flop%0d_offset_slope", k + 1)];
      offset_ref_ps[k] = value[$sformatf("flop%0d_offset_ref_ps", k + 1)];
      settle_ps[k]     = value[$sformatf("flop%0d_settle_ps", k + 1)];
      for (int b = 0; b < 8; b++)
        weight_ua[k][b] = value[$sformatf("cell%0d_w%0d_ua", k + 1, b)];
    end
    if (period_ps <= 0.0) $fatal(1, "model: period_ps must be positive");
  endtask

  // JITTER SOURCE
  longint unsigned state;

  function automatic real uniform();
    longint unsigned z;
    state = state + 64'h9e3779b97f4a7c15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // CELL AND FLOP
  // D(c) = t0 + Q / (I0 + sum of the bit currents switched on)
  function automatic real delay_ps(input int k, input logic [7:0] code, input real scale);
    real current;
    current = i0_ua[k];
    for (int b = 0; b < 8; b++) if (code[b]) current += weight_ua[k][b];
    return t0_ps[k] + q_ps_ua[k] / (scale * current);
  endfunction

  function automatic real offset_at(input int k, input real delay);
    return offset_ps[k] + offset_slope[k] * (delay - offset_ref_ps[k]);
  endfunction

  // E_k = phase_k + D_k - offset_k(D_k)
  function automatic real edge_at(input int k, input logic [7:0] code, input real scale);
    real delay;
    delay = delay_ps(k, code, scale);
    return ((k == 4) ? phase_step_ps : 0.0) + delay - offset_at(k, delay);
  endfunction

  function automatic real wrap(input real time_ps);
    return time_ps - period_ps * $floor(time_ps / period_ps);
  endfunction

  // STARTUP
  bit loaded = 1'b0;

  initial begin
    string      path;
    longint     seed;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=PATH");
    read_params(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    state  = 64'(seed) ^ 64'h5deece66d;
    therm  = '0;
    loaded = 1'b1;
  end

  logic [7:0] codes [5];
  assign codes = '{code1, code2, code3, code4, code5};

  always @(loaded, code1, code2, code3, code4, code5) begin
    if (loaded) begin
      edge1_ps = edge_at(0, code1, 1.0);
      edge2_ps = edge_at(1, code2, 1.0);
      edge3_ps = edge_at(2, code3, 1.0);
      edge4_ps = edge_at(3, code4, 1.0);
      edge5_ps = edge_at(4, code5, 1.0);
    end
  end

  // SAMPLING
  // A hit within WINDOW_PS of a rising edge leaves its latch regenerating, which lengthens the
  // settling by REGENERATION_PS ln(WINDOW_PS / distance). A bit that settles after the
  // hit has fallen is then read old by the falling-edge capture, as on silicon.
  always @(posedge hit) begin
    real phase;
    real rise;
    real fall;
    real distance;
    real delay [5];
    bit  decision [5];

    phase = wrap($realtime);
    for (int k = 0; k < 5; k++) begin
      rise        = edge_at(k, codes[k], bias_scale) + jitter_ps * gaussian();
      fall        = fall_ps[k] + jitter_ps * gaussian();
      decision[k] = wrap(phase - rise) < wrap(fall - rise);
      distance    = wrap(phase - rise);
      distance    = (distance < period_ps - distance) ? distance : period_ps - distance;
      delay[k]    = settle_ps[k];
      if (distance < WINDOW_PS)
        delay[k] += REGENERATION_PS * $ln(WINDOW_PS / ((distance > 1.0e-3) ? distance : 1.0e-3));
    end

    therm[0] <= #(delay[0]) decision[0];
    therm[1] <= #(delay[1]) decision[1];
    therm[2] <= #(delay[2]) decision[2];
    therm[3] <= #(delay[3]) decision[3];
    therm[4] <= #(delay[4]) decision[4];
  end

endmodule
