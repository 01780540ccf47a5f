# Run xschem from this folder, because the cell symbols are found through the working directory.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[pwd]
