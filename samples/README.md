# Committed samples

Views of the CI sample, committed so that the sign-off's `rebuilt` check compares them with every fresh build (Liberty figures within 1% or 0.5 ps). They are generated, not edited: after a change that moves them, run

    .venv/bin/parload run --sample && .venv/bin/parload samples

and commit the result.

| File | View |
|------|------|
| lib/tt/sky130_fd_sc_hdll__nand2_8.lib | Liberty of sky130_fd_sc_hdll__nand2_8 at tt, as the char stage writes it to build/lib/tt/ |
| lib/ss/sky130_fd_sc_hd__xor2_1.lib | Liberty of sky130_fd_sc_hd__xor2_1 at ss, as the char stage writes it to build/lib/ss/ |
