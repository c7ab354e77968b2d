LOD markers in the OTA's GDS
============================

layout/ota.py drew the LOD check's markers (a box over each matched array and one over each dummy
gate) on layer 210 of the product GDS. Layer 210 is no layer of the kit, so Magic reported an unknown
layer at every read of the GDS, in the project's extraction and in the sign-off's own DRC and LVS runs.
A real error in those logs could then pass unread among the expected ones.

The markers now go to build/layout/ota.lod.json beside the GDS, which names the GDS's top cell and
holds the SHA-256 of the GDS as written. layout/lod_check.py fails when the file is missing, can't be
read, names another cell or carries another digest. The GDS holds the kit's layers only, and Magic
reads it without an error. The LOD report of the OTA is line for line the one from the markers on
layer 210.
