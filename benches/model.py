"""Model bench: the model's parameters from block runs, then the first sample of model and channel at 1 nA and at zero"""
import subprocess
import sys

from command import (ROOT, assemble, channel_subckt, compile_controller, compile_icarus, read_figures,
                     run_ngspice, signoff_paths, write_spiceinit)

CURRENT = 1e-9
WINDOW = 50e-6
BLOCK_FIGURES = ("cf_ff", "gain_loss_pct", "drift_pa", "offset_pa", "leak_pa", "zero_v", "thr_v")
SAMPLE_FIGURES = ("zero_v", "signal_v", "sample_v", "flagged")


def run_model(folder, image, blocks, current):
    plusargs = [f"+cf={blocks['cf_ff'] * 1e-15:.6e}", f"+gain_loss={blocks['gain_loss_pct'] / 100:.6e}",
                f"+i_leak={blocks['leak_pa'] * 1e-12:.6e}", f"+i_off={blocks['offset_pa'] * 1e-12:.6e}",
                f"+v_zero={blocks['zero_v']:.6f}", f"+v_thr={blocks['thr_v']:.6f}",
                f"+current={current:.6e}", "+noise=0"]
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"model: vvp failed, see {folder / 'model.log'}")
    return read_figures(done.stdout, SAMPLE_FIGURES, "model")


def main():
    folder, header, netlist = signoff_paths()
    write_spiceinit(folder)

    blocks = run_ngspice(folder, "blocks", assemble(ROOT / "benches" / "model_blocks.sp", header, netlist),
                         BLOCK_FIGURES)
    print("parameters from block runs (benches/model_blocks.sp: core, bias, drivers and buffer at this corner)")
    for name in BLOCK_FIGURES:
        print(f"block_{name} = {blocks[name]:.6g}")

    image = compile_icarus(folder / "model_conversion",
                           ["rtl/muna_ctrl.sv", "model/muna_model.sv", "model/tb_conversion.sv"], "model")
    model = run_model(folder, image, blocks, CURRENT)
    model_zero = run_model(folder, image, blocks, 0.0)
    print("model figures: model/muna_model.sv under rtl/muna_ctrl.sv in Icarus, noise off, first sample after en")
    print(f"sample_v = {model['sample_v']:.6f}")
    print(f"zero_sample_v = {model_zero['sample_v']:.8f}")

    controller = compile_controller(folder)
    deck = assemble(ROOT / "benches" / "model_channel.sp", header, netlist, channel_subckt(controller))
    if ".param current_na=1\n" not in deck:
        sys.exit("model: benches/model_channel.sp no longer sets .param current_na=1")
    channel = run_ngspice(folder, "channel", deck, SAMPLE_FIGURES)
    channel_zero = run_ngspice(folder, "channel_zero", deck.replace(".param current_na=1\n", ".param current_na=0\n"),
                               SAMPLE_FIGURES)
    print("transistor figures: benches/model_channel.sp, muna_channel with the controller under d_cosim, "
          "first sample after en")
    print(f"channel_sample_v = {channel['sample_v']:.6f}")
    print(f"channel_zero_sample_v = {channel_zero['sample_v']:.8f}")

    if model["flagged"] > 0.5 or channel["flagged"] > 0.5:
        sys.exit("model: a 1 nA sample was flagged as overrange")
    error_pct = 100 * abs(model["sample_v"] - channel["sample_v"]) / channel["sample_v"]
    print(f"error_pct = {error_pct:.4f}")

    # the zero-current samples, referred to the input through the nominal 1 pF and 50 us
    zero_error_pa = (model_zero["sample_v"] - channel_zero["sample_v"]) * 1e-12 / WINDOW * 1e12
    print(f"zero_error_pa = {zero_error_pa:.4f}")


if __name__ == "__main__":
    main()
