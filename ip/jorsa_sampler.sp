* Sampling switch with the junctions of its two isolated p-wells

.subckt jorsa_sampler IN OUT SAMPLE VDD VSS
xbootstrap IN OUT SAMPLE VDD VSS switch_well relief jorsa_bootstrap

* isolated wells
* Magic extracts no isolbox, and signoff refuses a drawn cell whose schematic
* holds one, so the junctions hang on the wells here, one level above the
* drawn switch. l and w are the outer sizes of the isolbox PCells that
* layout/jorsa_bootstrap.py draws, as it prints them.
xswitchwell switch_well VDD VSS isolbox l=13.3u w=8.5u
xreliefwell relief VDD VSS isolbox l=11u w=11.5u

.ends jorsa_sampler
