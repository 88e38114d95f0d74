"""majlad filter synthesis, response fitting and production trim."""
