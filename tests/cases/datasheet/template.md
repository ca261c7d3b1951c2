# Test datasheet

Verdicts {{verdict megcharge}} and {{verdict megcharge_core}}, runs {{provenance megcharge}} and {{provenance megcharge_core}}.

{{results_table megcharge}}

{{results_table megcharge_core}}

Area {{reported megcharge_core megcharge_core.area_um2 %.0f}} um^2.

{{point_table megcharge [rows_on megcharge tone.thd_db]}}

Lower edge {{fig megcharge lower_edge {fast_hot temp=70.0} %.2f}} Hz at 70 C and {{fig megcharge lower_edge {slow_cold temp=-40} %.2f}} Hz at -40 C.

Offset {{fig megcharge offset_sigma {fast_hot, sigma of 30 samples} %.2f}} mV, 100 Hz THD {{fig megcharge thd_100hz {fast_hot tone_hz=100} %.1f}} dB ({{status megcharge thd_100hz}}).

Headroom {{lindex [worst megcharge headroom] 0}} mV at {{lindex [worst megcharge headroom] 1}} in {{lindex [least_headroom megcharge slow_cold] 0}}, OTA {{ota_headroom megcharge slow_cold}} mV.

Cf {{printed megcharge ac tt cf_ff %.1f}} fF.

{{bias_table bias_sweep lower_edge {fast_hot temp=70} {90n 100n 110n}}}

{{sweep_table sweeps slow_cold}}

![Gain]({{plot gain.png}}) ![Noise]({{plot noise.png}}) ![THD]({{plot thd.png}}) ![Core]({{picture doc/megcharge_core.png}})
