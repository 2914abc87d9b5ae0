* empty.spice  No cells: the stand-in holds the whole front end
