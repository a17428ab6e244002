# a netgen setup giving MOS no tolerance
property default
