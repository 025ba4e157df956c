# predictions of the sizer that lie outside the tool's limits against ngspice on the schematic;
# each entry is kept as an expected failure with its reason

[[miss]]
cell = "ota1"
corner = "tt"
figure = "pm_deg"
reason = "the prediction carries the wiring allowances of the extracted layout, most of them on the recycling mirror's diode net, which the schematic lacks; the extracted cell lies within 2 deg of the prediction (OTA datasheet, After extraction)"

[[miss]]
cell = "ota2"
corner = "tt"
figure = "pm_deg"
reason = "the prediction carries the wiring allowances of the extracted layout, most of them on the recycling mirror's diode net, which the schematic lacks; the extracted cell lies within 2 deg of the prediction (OTA datasheet, After extraction)"

[[miss]]
cell = "ota1"
corner = "ss_hot"
figure = "pm_deg"
reason = "the prediction carries the wiring allowances of the extracted layout, most of them on the recycling mirror's diode net, which the schematic lacks; the extracted cell lies within 2 deg of the prediction (OTA datasheet, After extraction)"

[[miss]]
cell = "ota2"
corner = "ss_hot"
figure = "pm_deg"
reason = "the prediction carries the wiring allowances of the extracted layout, most of them on the recycling mirror's diode net, which the schematic lacks; the extracted cell lies within 2 deg of the prediction (OTA datasheet, After extraction)"

[[miss]]
cell = "ota1"
corner = "ff_cold"
figure = "pm_deg"
reason = "the prediction carries the wiring allowances of the extracted layout, most of them on the recycling mirror's diode net, which the schematic lacks; the extracted cell lies within 2 deg of the prediction (OTA datasheet, After extraction)"

[[miss]]
cell = "ota2"
corner = "ff_cold"
figure = "pm_deg"
reason = "the prediction carries the wiring allowances of the extracted layout, most of them on the recycling mirror's diode net, which the schematic lacks; the extracted cell lies within 2 deg of the prediction (OTA datasheet, After extraction)"

[[miss]]
cell = "ota1"
corner = "sf"
figure = "pm_deg"
reason = "the prediction carries the wiring allowances of the extracted layout, most of them on the recycling mirror's diode net, which the schematic lacks; the extracted cell lies within 2 deg of the prediction (OTA datasheet, After extraction)"

[[miss]]
cell = "ota2"
corner = "sf"
figure = "pm_deg"
reason = "the prediction carries the wiring allowances of the extracted layout, most of them on the recycling mirror's diode net, which the schematic lacks; the extracted cell lies within 2 deg of the prediction (OTA datasheet, After extraction)"

[[miss]]
cell = "ota1"
corner = "fs"
figure = "pm_deg"
reason = "the prediction carries the wiring allowances of the extracted layout, most of them on the recycling mirror's diode net, which the schematic lacks; the extracted cell lies within 2 deg of the prediction (OTA datasheet, After extraction)"

[[miss]]
cell = "ota2"
corner = "fs"
figure = "pm_deg"
reason = "the prediction carries the wiring allowances of the extracted layout, most of them on the recycling mirror's diode net, which the schematic lacks; the extracted cell lies within 2 deg of the prediction (OTA datasheet, After extraction)"
