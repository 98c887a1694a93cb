* dayexcite top level with the wire loads between blocks, for the benches
* Temporary: loads of the single-output assembly and estimates on the new nets, until make wires runs. Do not edit.
.subckt dayexcite vdd vss iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap

* blocks, with both diode joins made here
xnmirror iref iref vcn pg vcp feed vss vdd steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 vcq nmirror
xnbias   vcn feed iref vdd vss nbias
xpcore   vdd pg pg pgh vcp out vss pgb pghb vcq vcs vcx outb pcore
xcontrol range pd vdd vss iref vcn pg pgh vcp trim5 trim4 trim3 trim2 trim1 trim0 steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 enb swap pgb pghb vcq vcs vcx outb control

* wire loads between blocks
cw_iref iref vss 80.19f     ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_vcn vcn vss 59.90f       ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_pg pg vdd 11.40f         ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_pgh pgh vdd 9.03f        ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_vcp vcp vdd 19.63f       ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_feed feed vdd 43.90f     ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_out out vss 0.33f        ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_steer5 steer5 vss 32.01f ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_dump5 dump5 vss 44.13f   ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_steer4 steer4 vss 36.74f ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_dump4 dump4 vss 32.34f   ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_steer3 steer3 vss 24.89f ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_dump3 dump3 vss 20.84f   ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_steer2 steer2 vss 12.81f ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_dump2 dump2 vss 10.41f   ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_steer1 steer1 vss 7.89f  ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_dump1 dump1 vss 10.07f   ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_steer0 steer0 vss 16.85f ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_dump0 dump0 vss 16.93f   ; signoff extract of the blocks and the assembly, layout/ and spice/ as at 8d79849
cw_pgb pgb vdd 10f
cw_pghb pghb vdd 10f
cw_vcq vcq vdd 20f
cw_vcs vcs vdd 20f
cw_vcx vcx vdd 20f
cw_outb outb vss 10f
.ends dayexcite
