"""Cell generator: layout recipe, template and rule table in, rectangles out."""
