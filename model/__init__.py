"""balsa-pipe's real-number model: the SystemVerilog stage model (balsa_stage.sv, balsa_flash.sv,
balsa_model.sv, its test top balsa_model_tb.sv), its runner (run.py) and its fit (fit.py)."""
