// Ortrim model parameters of a testbench
// The model bench and the sweep override them, one corner at a time.
parameter real GAIN = 8000.0;
parameter real GM = 180e-6;
parameter real SLEW_RISE = 20e-6;
parameter real SLEW_FALL = 20e-6;
parameter real TAU = 80e-9;
parameter real CS = 1.0e-12;
parameter real CF = 0.25e-12;
parameter real CIN = 0.1e-12;
parameter real LOAD = 2.1e-12;
parameter real OFFSET = 0.0;
parameter real LSB = 0.42e-3;
parameter real HALF_STEP = -0.21e-3;
parameter real INJECTION = 0.0;
parameter real DECISION_NOISE = 0.0;
